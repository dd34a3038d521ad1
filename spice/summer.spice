* corspin summing stage: switched-capacitor network around the OTA

.subckt summer sp sn outp outn vcm clr store ib vdd vss mismatch_factor=1
xnet sp sn np nn outp outn vcm clr store vdd vss summer_net
xota np nn outp outn cm cm vcm ib vdd vss summer_ota
.ends summer
