* Section expansion case: quotes, a nested section, a relative include with "./" and "//", and dropped lines
.lib tt
.param corner_factor=1
.include "params/tt.spice"
.lib ./nested.lib inner
* a comment line
x1 a b c d sub
  .param indented=1
.endl tt

.lib ff
.param corner_factor=2
.endl ff

.lib tt_loop
.lib ./nested.lib loop
.endl tt_loop

.lib open
.param never_closed=1
