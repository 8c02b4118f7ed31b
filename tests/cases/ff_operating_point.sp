* SDFHx2_ASAP7_75t_R setup probe of SI at ff from its stored state, with D, SE and SI high and the clock low;
* the .ic lines are the state that intime7 characterise stored for this probe at commit 36f984f
.include "${models}"
.include "${netlist}"
.temp 0.0
.option ${options}


vvdd VDD 0 0.77
vvss VSS 0 0
vCLK CLK 0 0
vSI SI 0 0.77
vSE SE 0 pwl(0.000000p 0.77)
vD D 0 pwl(0.000000p 0.77)

xcell VSS VDD CLK SE D SI QN SDFHx2_ASAP7_75t_R
cload_QN QN 0 1.44f
.ic v(xcell.n_10_1)=0.769999
.ic v(xcell.n_10_10)=0.769999
.ic v(xcell.n_10_11)=0.769999
.ic v(xcell.n_10_12)=0.769999
.ic v(xcell.n_10_13)=0.769999
.ic v(xcell.n_10_14)=0.769999
.ic v(xcell.n_10_15)=0.769999
.ic v(xcell.n_10_17)=0.769999
.ic v(xcell.n_10_18)=0.769999
.ic v(xcell.n_10_19)=0.769999
.ic v(xcell.n_10_20)=0.769999
.ic v(xcell.n_10_3)=0.769999
.ic v(xcell.n_10_4)=0.769999
.ic v(xcell.n_11_1)=0.000198424
.ic v(xcell.n_11_10)=0.000195586
.ic v(xcell.n_11_11)=0.000195595
.ic v(xcell.n_11_12)=0.000201172
.ic v(xcell.n_11_13)=0.000201152
.ic v(xcell.n_11_14)=0.000197503
.ic v(xcell.n_11_15)=0.000198373
.ic v(xcell.n_11_16)=0.000199305
.ic v(xcell.n_11_17)=0.000199504
.ic v(xcell.n_11_19)=0.000198247
.ic v(xcell.n_11_20)=0.000198481
.ic v(xcell.n_11_21)=0.00019839
.ic v(xcell.n_11_3)=0.000201152
.ic v(xcell.n_11_4)=0.000196243
.ic v(xcell.n_11_9)=0.00019845
.ic v(xcell.n_12_1)=1.65325e-05
.ic v(xcell.n_12_10)=1.62747e-05
.ic v(xcell.n_12_11)=1.63468e-05
.ic v(xcell.n_12_12)=1.64133e-05
.ic v(xcell.n_12_13)=1.63477e-05
.ic v(xcell.n_12_14)=1.6349e-05
.ic v(xcell.n_12_15)=1.64369e-05
.ic v(xcell.n_12_16)=1.6396e-05
.ic v(xcell.n_12_17)=1.6349e-05
.ic v(xcell.n_12_3)=1.62765e-05
.ic v(xcell.n_12_4)=1.63468e-05
.ic v(xcell.n_12_9)=1.66491e-05
.ic v(xcell.n_13_1)=0.769845
.ic v(xcell.n_13_11)=0.769845
.ic v(xcell.n_13_12)=0.769845
.ic v(xcell.n_13_13)=0.769845
.ic v(xcell.n_13_14)=0.769844
.ic v(xcell.n_13_15)=0.769846
.ic v(xcell.n_13_16)=0.769845
.ic v(xcell.n_13_17)=0.769845
.ic v(xcell.n_13_18)=0.769845
.ic v(xcell.n_13_19)=0.769845
.ic v(xcell.n_13_2)=0.769845
.ic v(xcell.n_13_20)=0.769845
.ic v(xcell.n_13_21)=0.769845
.ic v(xcell.n_13_22)=0.769845
.ic v(xcell.n_13_23)=0.769845
.ic v(xcell.n_13_24)=0.769845
.ic v(xcell.n_13_25)=0.769845
.ic v(xcell.n_13_26)=0.769845
.ic v(xcell.n_13_5)=0.769844
.ic v(xcell.n_13_6)=0.769846
.ic v(xcell.n_16_1)=0.769996
.ic v(xcell.n_16_2)=0.769996
.ic v(xcell.n_16_7)=0.769996
.ic v(xcell.n_16_8)=0.769996
.ic v(xcell.n_16_9)=0.769996
.ic v(xcell.n_22_1)=-3.4716e-08
.ic v(xcell.n_23_1)=0.769923
.ic v(xcell.n_4_1)=0.77001
.ic v(xcell.n_4_13)=0.77001
.ic v(xcell.n_4_14)=0.77001
.ic v(xcell.n_4_15)=0.77001
.ic v(xcell.n_4_16)=0.770009
.ic v(xcell.n_4_17)=0.770009
.ic v(xcell.n_4_19)=0.770009
.ic v(xcell.n_4_2)=0.77001
.ic v(xcell.n_4_21)=0.77001
.ic v(xcell.n_4_22)=0.770009
.ic v(xcell.n_4_23)=0.770009
.ic v(xcell.n_4_24)=0.770009
.ic v(xcell.n_4_25)=0.770009
.ic v(xcell.n_4_26)=0.77001
.ic v(xcell.n_4_27)=0.77001
.ic v(xcell.n_4_28)=0.77001
.ic v(xcell.n_4_29)=0.77001
.ic v(xcell.n_4_3)=0.77001
.ic v(xcell.n_4_7)=0.770009
.ic v(xcell.n_4_8)=0.770009
.ic v(xcell.n_6_1)=-2.42362e-08
.ic v(xcell.n_6_10)=-5.41355e-09
.ic v(xcell.n_6_11)=-5.34318e-09
.ic v(xcell.n_6_12)=-1.68769e-08
.ic v(xcell.n_6_13)=-5.58122e-09
.ic v(xcell.n_6_14)=-1.86426e-08
.ic v(xcell.n_6_15)=-5.62789e-09
.ic v(xcell.n_6_16)=-1.56438e-08
.ic v(xcell.n_6_3)=-5.45755e-09
.ic v(xcell.n_6_4)=-5.34318e-09
.ic v(xcell.n_6_9)=-6.16889e-09
.ic v(xcell.n_9_1)=-1.15056e-05
.ic v(xcell.n_9_14)=-1.15612e-05
.ic v(xcell.n_9_15)=-1.07029e-05
.ic v(xcell.n_9_16)=-1.05281e-05
.ic v(xcell.n_9_17)=-1.01901e-05
.ic v(xcell.n_9_18)=-1.01195e-05
.ic v(xcell.n_9_19)=-1.10446e-05
.ic v(xcell.n_9_2)=-1.071e-05
.ic v(xcell.n_9_20)=-1.04151e-05
.ic v(xcell.n_9_21)=-1.08594e-05
.ic v(xcell.n_9_22)=-1.12486e-05
.ic v(xcell.n_9_23)=-1.07419e-05
.ic v(xcell.n_9_24)=-1.12738e-05
.ic v(xcell.n_9_25)=-1.0838e-05
.ic v(xcell.n_9_26)=-1.07404e-05
.ic v(xcell.n_9_3)=-1.05225e-05
.ic v(xcell.n_9_4)=-1.02233e-05
.ic v(xcell.n_9_6)=-1.0123e-05
.ic v(xcell.n_9_7)=-1.10442e-05
.ic v(xcell.n_9_8)=-1.05222e-05
.ic v(xcell.n_clk_1)=-5.10464e-08
.ic v(xcell.n_clk_3)=7.18828e-08
.ic v(xcell.n_clk_4)=-1.2098e-07
.ic v(xcell.n_clk_5)=-9.30765e-08
.ic v(xcell.n_clk_6)=-1.41524e-07
.ic v(xcell.n_d_1)=0.77
.ic v(xcell.n_d_3)=0.77
.ic v(xcell.n_d_4)=0.77
.ic v(xcell.n_m0_g)=7.79296e-08
.ic v(xcell.n_m0_s)=0.770009
.ic v(xcell.n_m10_d)=0.769844
.ic v(xcell.n_m10_g)=-1.05277e-05
.ic v(xcell.n_m10_s)=0.769999
.ic v(xcell.n_m11_g)=0.77001
.ic v(xcell.n_m11_s)=0.769844
.ic v(xcell.n_m12_g)=1.66383e-05
.ic v(xcell.n_m13_d)=1.62744e-05
.ic v(xcell.n_m13_g)=0.769845
.ic v(xcell.n_m14_g)=0.77
.ic v(xcell.n_m14_s)=-5.41259e-09
.ic v(xcell.n_m15_d)=3.5141e-07
.ic v(xcell.n_m15_g)=0.769845
.ic v(xcell.n_m16_d)=3.51395e-07
.ic v(xcell.n_m16_g)=0.769845
.ic v(xcell.n_m17_g)=-2.30963e-08
.ic v(xcell.n_m17_s)=0.770009
.ic v(xcell.n_m18_d)=-1.10431e-05
.ic v(xcell.n_m18_g)=0.770008
.ic v(xcell.n_m19_d)=0.769996
.ic v(xcell.n_m19_g)=0.77
.ic v(xcell.n_m1_d)=-1.0117e-05
.ic v(xcell.n_m1_g)=0.77001
.ic v(xcell.n_m20_g)=-8.90365e-09
.ic v(xcell.n_m20_s)=0.769996
.ic v(xcell.n_m21_d)=0.769996
.ic v(xcell.n_m21_g)=0.77
.ic v(xcell.n_m22_g)=0.77
.ic v(xcell.n_m22_s)=0.769996
.ic v(xcell.n_m23_d)=0.000201176
.ic v(xcell.n_m23_g)=-1.16592e-05
.ic v(xcell.n_m24_g)=0.77001
.ic v(xcell.n_m24_s)=0.000201152
.ic v(xcell.n_m25_g)=0.769999
.ic v(xcell.n_m26_d)=0.769999
.ic v(xcell.n_m26_g)=0.000198457
.ic v(xcell.n_m27_d)=0.769846
.ic v(xcell.n_m27_g)=0.77001
.ic v(xcell.n_m27_s)=0.769999
.ic v(xcell.n_m28_d)=0.769923
.ic v(xcell.n_m28_g)=-1.02607e-05
.ic v(xcell.n_m28_s)=0.769846
.ic v(xcell.n_m29_g)=1.6538e-05
.ic v(xcell.n_m29_s)=0.769923
.ic v(xcell.n_m2_g)=0.77
.ic v(xcell.n_m30_d)=1.63468e-05
.ic v(xcell.n_m30_g)=0.769845
.ic v(xcell.n_m31_g)=0.77
.ic v(xcell.n_m31_s)=-5.347e-09
.ic v(xcell.n_m32_d)=3.67935e-07
.ic v(xcell.n_m32_g)=0.769845
.ic v(xcell.n_m33_d)=3.67932e-07
.ic v(xcell.n_m33_g)=0.769845
.ic v(xcell.n_m3_g)=-5.75482e-08
.ic v(xcell.n_m4_g)=0.77
.ic v(xcell.n_m5_g)=0.77
.ic v(xcell.n_m6_d)=0.000195585
.ic v(xcell.n_m6_g)=0.77001
.ic v(xcell.n_m7_d)=-3.29755e-08
.ic v(xcell.n_m7_g)=-1.09957e-05
.ic v(xcell.n_m7_s)=0.000195601
.ic v(xcell.n_m8_g)=0.769999
.ic v(xcell.n_m8_s)=-3.61018e-08
.ic v(xcell.n_m9_d)=0.769999
.ic v(xcell.n_m9_g)=0.000198446
.ic v(xcell.n_qn_1)=3.5142e-07
.ic v(xcell.n_qn_11)=3.54225e-07
.ic v(xcell.n_qn_13)=3.57527e-07
.ic v(xcell.n_qn_2)=3.6792e-07
.ic v(xcell.n_qn_7)=3.51414e-07
.ic v(xcell.n_qn_8)=3.67933e-07
.ic v(xcell.n_se_1)=0.77
.ic v(xcell.n_se_10)=0.77
.ic v(xcell.n_se_11)=0.77
.ic v(xcell.n_se_12)=0.77
.ic v(xcell.n_se_13)=0.77
.ic v(xcell.n_se_2)=0.77
.ic v(xcell.n_se_5)=0.77
.ic v(xcell.n_se_6)=0.77
.ic v(xcell.n_se_7)=0.77
.ic v(xcell.n_se_8)=0.77
.ic v(xcell.n_se_9)=0.77
.ic v(xcell.n_si_1)=0.77
.ic v(xcell.n_si_3)=0.77
.ic v(xcell.n_si_4)=0.77
.ic v(xcell.n_si_6)=0.77
.ic v(xcell.n_si_7)=0.77
.ic v(xcell.noxref_15)=6.53489e-05
.ic v(xcell.noxref_17)=0.000130693
.ic v(xcell.noxref_21)=0.00013079
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.16)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.22)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.23)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.24)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.27)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.29)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.30)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.31)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.33)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.34)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.35)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.36)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.37)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.38)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.39)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.40)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.41)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.42)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.46)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.49)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_10.53)=0.769999
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.18)=0.000197161
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.23)=0.000198439
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.24)=0.000198432
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.25)=0.000198444
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.30)=0.000198398
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.31)=0.000198382
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.32)=0.000198377
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.33)=0.000198126
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.34)=0.000197995
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.35)=0.000197806
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.36)=0.000197707
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.37)=0.000197612
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.38)=0.000198609
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.39)=0.000198701
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.40)=0.000198824
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.41)=0.000199008
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.42)=0.000199193
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.43)=0.000197343
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.45)=0.000197071
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.46)=0.000199876
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.47)=0.000200083
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.48)=0.000200201
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.49)=0.000200129
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.51)=0.000200294
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.52)=0.000195598
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.60)=0.0001956
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.61)=0.000195601
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.66)=0.000201152
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_11.67)=0.000201152
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.19)=1.65955e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.20)=1.65544e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.21)=1.65463e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.26)=1.6465e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.29)=1.63725e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.30)=1.63629e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.31)=1.6359e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.32)=1.63489e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.33)=1.63489e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.34)=1.6349e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.35)=1.63485e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.36)=1.6348e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.40)=1.63475e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_12.41)=1.63476e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.30)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.31)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.32)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.33)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.34)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.39)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.40)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.42)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.43)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.44)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.45)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.46)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.47)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.48)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.49)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.50)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.51)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.52)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.53)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.54)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.56)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.59)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.60)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.61)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.62)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.64)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.65)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.66)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.67)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.69)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.70)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.77)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.78)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.81)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.84)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.85)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.86)=0.769845
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.90)=0.769846
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_13.94)=0.769844
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.11)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.14)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.15)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.16)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.17)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.18)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.19)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.20)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.21)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.22)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_16.26)=0.769996
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.18)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.20)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.35)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.36)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.37)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.42)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.44)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.45)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.46)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.47)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.48)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.49)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.51)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.52)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.53)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.54)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.57)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.58)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.59)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.61)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.65)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.66)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.67)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.70)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.71)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.74)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.77)=0.77001
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.78)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.79)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.82)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.83)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.85)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.86)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.88)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_4.90)=0.770009
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.20)=-3.68429e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.21)=-2.84968e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.22)=-2.28679e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.25)=-1.8215e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.26)=-1.77874e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.27)=-1.70747e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.28)=-1.73598e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.31)=-1.56944e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.32)=-1.26541e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.33)=-9.51577e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.34)=-8.14274e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.35)=-6.86779e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.37)=-5.65827e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.38)=-5.70798e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.39)=-5.82099e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.40)=-5.95492e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.41)=-5.79326e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.42)=-5.62275e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.43)=-5.47133e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.44)=-5.44565e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.46)=-5.5621e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.47)=-5.53151e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.49)=-5.41275e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_6.51)=-5.34636e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.31)=-1.05255e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.32)=-1.05232e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.34)=-1.0577e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.35)=-1.06319e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.36)=-1.06868e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.37)=-1.07363e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.38)=-1.07416e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.39)=-1.07173e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.40)=-1.07237e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.41)=-1.07124e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.42)=-1.04579e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.43)=-1.03936e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.44)=-1.03293e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.45)=-1.02685e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.46)=-1.02364e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.47)=-1.08363e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.49)=-1.07523e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.50)=-1.09215e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.51)=-1.10908e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.52)=-1.10069e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.53)=-1.09231e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.57)=-1.08495e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.60)=-1.02255e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.63)=-1.0764e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.64)=-1.07222e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.65)=-1.06938e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.66)=-1.06407e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.67)=-1.05852e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.68)=-1.05359e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.69)=-1.04693e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.70)=-1.07833e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.71)=-1.07951e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.72)=-1.08048e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.73)=-1.08316e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.76)=-1.12565e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.77)=-1.12991e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.79)=-1.13498e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.80)=-1.13244e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.82)=-1.03541e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.83)=-1.03917e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.85)=-1.0898e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.86)=-1.08743e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_9.90)=-1.15888e-05
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.10)=-1.73738e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.11)=-1.85703e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.12)=-2.00789e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.15)=-7.43173e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.16)=-1.06323e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.17)=-4.99952e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.18)=-3.44562e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.19)=-1.58769e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.22)=-1.25446e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.23)=-1.29913e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.8)=2.76777e-08
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_clk.9)=2.55169e-09
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_d.12)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_d.7)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_d.8)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_d.9)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.10)=3.62792e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.12)=3.65229e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.15)=3.51399e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.18)=3.54223e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.19)=3.55585e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.20)=3.60087e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.21)=3.62275e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.23)=3.62704e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.24)=3.65224e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.25)=3.63892e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.27)=3.6793e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_qn.9)=3.56708e-07
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.17)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.18)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.19)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.20)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.21)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.26)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.27)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.28)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.31)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.33)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.35)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.36)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.38)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.39)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.40)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.43)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.44)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.45)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.46)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.49)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.52)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.53)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_se.54)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.10)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.11)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.14)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.16)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.19)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.20)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.23)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.5)=0.77
.ic v(xcell.x_pm_sdfhx2_asap7_75t_r_si.9)=0.77

.tran 1p 20p 0p 1p

.meas tran before find v(QN) at=10p
.end
