* MIM model in the form of the combined models, for the model_params tests
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
+ w=1 l=1
.param wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0 c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
