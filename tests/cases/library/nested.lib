.lib inner
.option scale=1.0u
.include 'params//./deep.spice'
.endl inner
