* bazmdac OTA open-loop gain at its phi2 operating point
.include benches/phi2_network.spi
.include benches/operating_point.spi
.control
alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
ac dec 10 1k 10k
let gain = (v(otap_ac) - v(otan_ac)) / (v(mn_ac) - v(mp_ac))
let gain_db = db(gain[0])
echo "gain-db $&gain_db"
.endc
.end
