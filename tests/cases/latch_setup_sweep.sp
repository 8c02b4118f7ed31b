* DHLx1_ASAP7_75t_R setup of D rising against CLK falling at tt, ${name}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vclk CLK 0 pwl(${clock})
vd D 0 pwl(${data})

xlatch VSS VDD CLK D Q DHLx1_ASAP7_75t_R
cload Q 0 ${load}f

.tran ${step}p ${stop}p 0 ${step}p

.meas tran settled find v(q) at=${settled}p
.meas tran before find v(q) at=${before}p
.meas tran data_cross when v(d)=${half} rise=1
.meas tran clock_cross when v(clk)=${half} fall=1
.meas tran delay trig v(d) val=${half} rise=1 targ v(q) val=${half} rise=1 td=${before}p
.meas tran observed find v(q) at=${observe}p
.meas tran highest max v(q) from=${observe}p to=${stop}p
.meas tran lowest min v(q) from=${observe}p to=${stop}p
.end
