* ideal comparator in place of cml_to_cmos, switching 50 mV above the input's zero crossing
.subckt cml_to_cmos INP INN DIV32 VDDD VSS
bswitch raw VSS v = v(VDDD,VSS) * u(v(INP,INN) - 0.05)
rdrive raw DIV32 10
cdrive DIV32 VSS 5p
.ends
