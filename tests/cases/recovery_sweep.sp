* DFFASRHQNx1_ASAP7_75t_R recovery of RESETN rising against CLK rising at tt, ${name}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vclk CLK 0 pwl(${clock})
vd D 0 pwl(${data})
vresetn RESETN 0 pwl(${reset})
vsetn SETN 0 ${vdd}

xflop VSS VDD CLK D RESETN SETN QN DFFASRHQNx1_ASAP7_75t_R
cload QN 0 ${load}f
${initial}

.tran ${step}p ${stop}p ${start}p ${step}p ${mode}
${measures}
.end
