* nadir-watch gate sweep, {{MODEL}}, one instance per geometry
* Sources are written from the node to ground, so every value is a magnitude
* (VSD, VSG, VBS) and the ammeters read |ID|.
.include {{HEADER}}
vd 0 dd dc 0
vg 0 g dc 0
vb b 0 dc 0
*repeat vid_{{N}} d_{{N}} dd dc 0
*repeat x{{N}} d_{{N}} g 0 b {{MODEL}} w={{W}}{{SIZE_SUFFIX}} l={{L}}{{SIZE_SUFFIX}}
.end
