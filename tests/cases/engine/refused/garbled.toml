# Refused: garbled TOML.

[net]
name = "garbled
driver = {
