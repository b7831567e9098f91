# design file cut off inside a table header
name = "flf7"
kit = "ihp-sg13g2"

[ota
branch_ua = 0.5
