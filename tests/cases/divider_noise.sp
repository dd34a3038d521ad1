divider noise with its contributions by device
vin in 0 dc 0 ac 1
xplate in mid upper
xota mid lower
.subckt upper a b
r1 a b 1k
.ends
.subckt lower a
r2 a 0 3k
c2 a 0 1p
.ends
.control
set num_threads=1
noise v(mid) vin dec 20 1k 100g 1
setplot noise1
write $rawfile
.endc
.end
