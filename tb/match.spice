Ortal switch and LNA input match
.include $ROOT/spice/ortal_rx.spice
.include $ROOT/tb/front_end.spice

.control
set num_threads=1

* S11 OVER THE BAND
save ant i(vport)
ac lin 17 2.40e9 2.48e9
let zin = v(ant)/(-i(vport))
let gamma = (zin - 50)/(zin + 50)
let s11 = db(gamma)
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"
.endc
.end
