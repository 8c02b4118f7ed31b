* DFFHQNx1_ASAP7_75t_R clock pulse at tt, ${name}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option reltol=1e-3 abstol=1e-11

vvdd VDD 0 ${vdd}
vvss VSS 0 0
vclk CLK 0 pwl(${clock})
vd D 0 pwl(${data})

xflop VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
cload QN 0 ${load}f
${initial}

.tran ${step}p ${stop}p 0 ${step}p ${mode}

.meas tran before find v(qn) at=${before}p
.meas tran first_cross when v(clk)=${half} cross=1 td=${before}p
.meas tran second_cross when v(clk)=${half} cross=2 td=${before}p
.meas tran delay trig v(clk) val=${half} rise=1 td=${before}p targ v(qn) val=${half} ${way}=1 td=${before}p
.meas tran observed find v(qn) at=${observe}p
.meas tran highest max v(qn) from=${observe}p to=${stop}p
.meas tran lowest min v(qn) from=${observe}p to=${stop}p
${storage}
.end
