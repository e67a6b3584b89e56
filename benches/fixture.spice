* supply of every bench: the source through 0.1 ohm and the wiring to the pin
* supply_ramp=1 ramps it from 0 in 1 ns; the dc value serves the operating point
.param lsupply=0.5n supply_ramp=0
vsupply supply 0 dc {vdd} pwl(0 {vdd*(1-supply_ramp)} 1n {vdd})
rsupply supply supply_wire 0.1
lsupply supply_wire vdd {lsupply}
vsupply_digital supply_digital 0 dc {vddd} pwl(0 {vddd*(1-supply_ramp)} 1n {vddd})
rsupply_digital supply_digital supply_digital_wire 0.1
lsupply_digital supply_digital_wire vddd {lsupply}
