* a kit-like continuous model whose one mismatch draw reaches delvto through swx_vth
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ; Nmos VT
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
+
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}
* + deltox = {sw_mm_tox_lv*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {swx_vth*(0.5/w+1)}
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6
.ends
