.lib inner
.option scale=1.0u
.include 'params//./deep.spice'
.endl inner

.lib loop
.param before=1
.lib models.lib tt_loop
.endl loop
