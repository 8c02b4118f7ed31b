* SDFHx2_ASAP7_75t_R ${constraint} of SE rising against CLK rising at tt, ${name}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vclk CLK 0 pwl(${clock})
vse SE 0 pwl(${select})
vd D 0 ${data}
vsi SI 0 ${scan}

xflop VSS VDD CLK SE D SI QN SDFHx2_ASAP7_75t_R
cload QN 0 ${load}f
${initial}

.tran ${step}p ${stop}p ${start}p ${step}p ${mode}
${measures}
.end
