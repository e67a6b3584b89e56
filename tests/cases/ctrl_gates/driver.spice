* written by hand: divout_driver as 1 ohm from IN to PIN
.subckt divout_driver IN PIN VDDD VSS
rpass IN PIN 1
.ends
