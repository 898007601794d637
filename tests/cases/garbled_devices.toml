# device table cut off inside a row
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt
res = "typ"
