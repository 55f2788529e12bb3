# A configuration cut short inside a table header.
[[spec]
name = "devices_direct
