* MIM model whose mismatch constant has another name, for the model_params tests
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
+ w=1 l=1
.param carea = {2e-15*w*l*(1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.028/sqrt(w*l*mult))}
c1 c0 c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
