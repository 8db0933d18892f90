* small pad library for tests/test_kit_clamp.py, in the form of the kit netlist

.subckt sg13g2_GuardRing_N16000W4884HFF conn
.ends sg13g2_GuardRing_N16000W4884HFF

.subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate
Xclamp_a iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xclamp_b pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
XOuterRing iovdd sg13g2_GuardRing_N16000W4884HFF
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N43N43D4R

.subckt sg13g2_RCClampResistor pin1 pin2
Xres_fing[0] pin1 mid sub! rppd l=20.0um w=1.0um
Xres_fing[1] mid pin2 sub! rppd l=20.0um w=1.0um
.ends sg13g2_RCClampResistor

.subckt sg13g2_RCClampInverter supply ground in out
Xnmos out in ground ground sg13_hv_nmos l=0.5um w=9.0um
Xpmos out in supply supply sg13_hv_pmos l=0.5um w=7.0um
.ends sg13g2_RCClampInverter

.subckt sg13g2_IOPadVdd iovdd vss iovss vdd
Xnclamp iovss iovdd vdd clampgate sg13g2_Clamp_N43N43D4R
Xrcres vdd res_cap sg13g2_RCClampResistor
Xrcinv vdd iovss res_cap clampgate sg13g2_RCClampInverter
.ends sg13g2_IOPadVdd

.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
Xunused pad p2c sg13_lv_nmos_unknown
.ends sg13g2_IOPadIn
