* the whole prescaler on the tank, div32 loaded as the ratio-select logic will load it
.param whole_prescaler=1
.include benches/clock_load.spice
xclock_load xdut.div32 vddd 0 clock_load
