* nadir-watch gate sweep, {{MODEL}}, one instance per geometry
.include {{HEADER}}
vd dd 0 dc 0
vg g 0 dc 0
vb 0 b dc 0
*repeat vid_{{N}} dd d_{{N}} dc 0
*repeat x{{N}} d_{{N}} g 0 b {{MODEL}} w={{W}}{{SIZE_SUFFIX}} l={{L}}{{SIZE_SUFFIX}}
.end
