* nadir-watch direct threshold deck, {{MODEL}}, VDS = {{VDS}} V, VSB = {{VSB}} V
* Sources run from the node to ground, so VDS, VGS and VSB are magnitudes.
.include {{HEADER}}
vd 0 dd dc {{VDS}}
vg 0 g dc 0
vb b 0 dc {{VSB}}
*repeat vid_{{N}} d_{{N}} dd dc 0
*repeat x{{N}} d_{{N}} g 0 b {{MODEL}} w={{W}}{{SIZE_SUFFIX}} l={{L}}{{SIZE_SUFFIX}}
.control
set num_threads=1
dc vg 0 {{VMAX}} {{STEP}}
*repeat let id_{{N}} = abs(i(vid_{{N}}))
*repeat meas dc i0_{{N}} find id_{{N}} at=0
*repeat let lid_{{N}} = ln(id_{{N}})
*repeat meas dc vth_cc_{{N}} when lid_{{N}}=ln({{TARGET}})
*repeat meas dc v1n_{{N}} when lid_{{N}}=ln({{DECADE_LOW}})
*repeat meas dc v10n_{{N}} when lid_{{N}}=ln({{DECADE_HIGH}})
*repeat let gm_{{N}} = deriv(id_{{N}})
*repeat meas dc gm_pk_{{N}} max gm_{{N}}
*repeat meas dc vlin_pk_{{N}} max_at gm_{{N}}
*repeat meas dc i_pk_{{N}} find id_{{N}} at=$&vlin_pk_{{N}}
*repeat let vth_lin_{{N}} = vlin_pk_{{N}} - i_pk_{{N}}/gm_pk_{{N}} - {{VDS}}/2
*repeat print vth_lin_{{N}}
*repeat let root_{{N}} = sqrt(id_{{N}})
*repeat let gr_{{N}} = deriv(root_{{N}})
*repeat meas dc gr_pk_{{N}} max gr_{{N}}
*repeat meas dc vsat_pk_{{N}} max_at gr_{{N}}
*repeat meas dc root_pk_{{N}} find root_{{N}} at=$&vsat_pk_{{N}}
*repeat let vth_sat_{{N}} = vsat_pk_{{N}} - root_pk_{{N}}/gr_pk_{{N}}
*repeat print vth_sat_{{N}}
echo direct_done
.endc
.end
