* nadir-watch whole-path deck, {{TITLE}}
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
*repeat {{ELEMENT}}
.control
set num_threads=1
save v({{START}}) v({{END}})
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran path_delay trig v({{START}}) val={{HALF}} {{START_EDGE}}=1 targ v({{END}}) val={{HALF}} {{END_EDGE}}=1
let end_level = v({{END}})[length(v({{END}})) - 1]
print end_level
echo direct_done
.endc
.end
