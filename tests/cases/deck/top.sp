deck test: top
.include part.spice
.param here = 1
