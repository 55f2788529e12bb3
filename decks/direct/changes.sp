* nadir-watch single-input change deck, {{TITLE}}
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
*repeat {{ELEMENT}}
.control
set num_threads=1
tran {{STEP}} {{STOP}} 0 {{STEP}}
*repeat {{MEASURE}}
echo direct_done
.endc
.end
