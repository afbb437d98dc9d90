* lullwake listener analog top
.subckt lw_afe in irefp vcm vth bias_en amp_rst fast det bias_ok vcore vdd vss

* core-domain controls to the vdd domain
xlsbias bias_en en pd force vcore vdd vss lw_ls
xinvrst amp_rst_n amp_rst vcore vss sg13g2_inv_1
xlsrst amp_rst_n rstb rst force vcore vdd vss lw_ls
xlsfast fast fasth fastb force vcore vdd vss lw_ls

* bias and power-down
xpdsw irefp iref pd en force vcore vbp vbpc vbn vbnc vdd vss lw_pdsw
xbias iref vbp vbpc vbn vbnc vcm bias_ok vcore vdd vss lw_bias
xpsbias tailf tailr rail vbp fasth fastb vcm vdd vss lw_psbias

* signal path
xgain in out out gain_inn gain_inp vcm rst rstb vbp vbpc vbn vbnc tailf tailr rail vdd vss
+ lw_gainstage
xcomp out vth det pd vbp vbn vcore vdd vss lw_comp

* estimated wire loads
cwvbp vbp vss 60f
cwvbpc vbpc vss 60f
cwvbn vbn vss 60f
cwvbnc vbnc vss 60f
cwvcm vcm vss 80f
cwrst rst vss 40f
cwrstb rstb vss 40f
cwpd pd vss 30f
cwen en vss 30f
cwout out vss 20f
cwfast fasth vss 30f
cwfastb fastb vss 30f
cwtailf tailf vss 30f
cwtailr tailr vss 30f
cwrail rail vss 40f
.ends lw_afe
