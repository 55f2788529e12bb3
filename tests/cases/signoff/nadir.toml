# Spec rows for the unit tests of the pending gate (tests/test_baseline.cpp).
include = "tests/cases/signoff/nadir.limits.toml"

[[bench]]
name = "devices"
command = "build/nadir bench devices --kit ihp-sg13g2"

[[spec]]
name = "devices_drift"
figure = "devices.drift_flagged"
max = 0

[[spec]]
name = "devices_direct"
figure = "devices.direct_worst_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "cells_drift"
figure = "cells.drift_flagged"
max = 0

[[spec]]
name = "cells_direct_failed"
figure = "cells.direct_failed"
max = 0

[[spec]]
name = "nm_inv_1_1v2"
figure = "cells.nm_sg13g2_inv_1_1v2_mv"
stretch = true
unit = "mV"
