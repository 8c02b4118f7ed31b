* ICGx2_ASAP7_75t_R high pulse width of CLK at tt with ENA high, ${name}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vena ENA 0 ${vdd}
vse SE 0 0
vclk CLK 0 pwl(${clock})

xgate VSS VDD ENA SE CLK GCLK ICGx2_ASAP7_75t_R
cload GCLK 0 ${load}f
${initial}

.tran ${step}p ${stop}p 0 ${step}p
${measures}
.end
