# Included by nadir.toml: its rows belong to the configuration named nadir.
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "limits_direct"
figure = "devices.direct_worst_mv"
max = 1
