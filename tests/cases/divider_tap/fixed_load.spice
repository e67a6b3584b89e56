* fixed load in place of the first two divider stages, for the tap bench's tests
cstagep clkp 0 15f
cstagen clkn 0 15f
