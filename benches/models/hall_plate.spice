* Bench Hall plate, kept apart from the IP

* Four 2 kohm arms, the C1-C2 arm excess ohm high (100 ohm: 5 mV of offset at 200 uA).
* The Hall voltage turns with the bias: V(C2)-V(C4) = VH*I13/200u and
* V(C3)-V(C1) = VH*I24/200u, where vh is the programmed VH at 200 uA.
.subckt hall_plate c1 c2 c3 c4 vh excess=100
vm1 c1 c1a 0
vm2 c2 c2a 0
vm3 c3 c3a 0
vm4 c4 c4a 0
bh1 c1a c1i v = -v(vh)*(i(vm2)-i(vm4))/800u
bh2 c2a c2i v = v(vh)*(i(vm1)-i(vm3))/800u
bh3 c3a c3i v = v(vh)*(i(vm2)-i(vm4))/800u
bh4 c4a c4i v = -v(vh)*(i(vm1)-i(vm3))/800u
r12 c1i c2i {2k+excess}
r23 c2i c3i 2k
r34 c3i c4i 2k
r41 c4i c1i 2k
.ends hall_plate

* Plate bias: 200 uA from the bench supply, returned to a source that puts
* the sense contacts near VDD/2. The source folds back below 100 mV of
* headroom, so the VDD ramp does not push its node above the supply, and the
* return follows the supply from zero for the same reason.
.subckt plate_bias vsupply bias_in bias_out
bsrc vsupply bias_in i = 200u*max(0, min(1, (v(vsupply)-v(bias_in))/0.1))
bret ret 0 v = max(0, v(vsupply)/2 - 0.22)
rret ret bias_out 100
.ends plate_bias
