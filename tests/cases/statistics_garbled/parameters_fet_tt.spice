.param sw_tox_lv_corner = {4e-09+corner_factor*1e-10}
.param sw_polycd = {0.0+corner_factor*2e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_activecd = {1e-09} - process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
.param sw_nldd = {1.0+corner_factor*0.5} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_nw_rs_mult = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))
* sigma 2 halves the spread
.param sw_rdn = {120.0+corner_factor*0.0}
+ + process_mc_factor*MC_PR_SWITCH*GAUSS(0.5,0.04,2)
