* Worst S11 over the band, from the port's voltage and the current out of its
* source, both vectors of the deck's .ac run (port_voltage, port_current).
let zin = port_voltage/(-port_current)
let gamma = (zin - 50)/(zin + 50)
let s11 = db(gamma)
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"
