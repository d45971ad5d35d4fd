# Limits with a table that the reader does not know
kind = "analog"

[[goal]]
name = "area"
