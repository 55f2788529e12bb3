# A configuration that names itself, with a variable in its name.
name = "study-$variant"

[vars]
variant = "base"

[[spec]]
name = "study_direct"
figure = "study.direct_worst_mv"
max = 1
