# Each edit is applied to a copy of the kit's combined library, which must then be refused.

[[edit]]
name = "lvt_term_gone"
file = "continuous/models_global.spice"
old = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03"
new = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt_old = 5.456e-03"
error = "no longer has sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"

[[edit]]
name = "head_term_gone"
file = "continuous/models_global.spice"
old = "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02"
new = ""
error = "no longer has sw_mm_sky130_fd_pr__res_generic_po_head"

[[edit]]
name = "lvt_mobility_drawn"
file = "continuous/models_fet.spice"
old = "* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8_lvt"
new = "+ mulu0  = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}"
error = "mismatch of nfet_01v8_lvt is no longer drawn"

[[edit]]
name = "lvt_area_without_mult"
file = "continuous/models_fet.spice"
old = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
new = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w)"
error = "mismatch of nfet_01v8_lvt is no longer drawn"

[[edit]]
name = "high_po_leff_changed"
file = "continuous/models_resistors.spice"
old = "+ leff = {l+0.247}"
new = "+ leff = {l+0.247*sw_poly_head_res}"
error = "no longer has leff of res_high_po"

[[edit]]
name = "high_po_head_per_area"
file = "continuous/models_resistors.spice"
old = "+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}"
new = "+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}"
error = "mismatch of res_high_po is no longer drawn"

[[edit]]
name = "high_po_sheet_gone"
file = "continuous/parameters_res_nom.spice"
old = ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}"
new = ".param sw_sky130_fd_pr__res_high_po_rs = 325.0"
error = "no longer has the res_high_po sheet resistance"
