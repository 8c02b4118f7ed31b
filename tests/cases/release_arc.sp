* DFFASRHQNx1_ASAP7_75t_R SETN rising while RESETN is held low, at tt, CLK ${clock} and D ${data}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vclk CLK 0 ${clock_volts}
vd D 0 ${data_volts}
vresetn RESETN 0 0
vsetn SETN 0 pwl(0p 0 ${start}p 0 ${end}p ${vdd})

xflop VSS VDD CLK D RESETN SETN QN DFFASRHQNx1_ASAP7_75t_R
cload QN 0 ${load}f

.tran 0.5p ${stop}p 0p 0.5p
.meas tran before find v(qn) at=${before}p
.meas tran delay trig v(setn) val=${half} rise=1 targ v(qn) val=${half} rise=1
.meas tran after find v(qn) at=${stop_less}p
.end
