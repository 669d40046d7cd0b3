# Crossings study

A trimmed report of the datasheet cases.
