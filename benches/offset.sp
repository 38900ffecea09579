* bazmdac OTA offset in the stage, idle input, dither alternating
.param thigh=25n tlow=25n tramp=1n powered=1
.csparam early={25n + 4 * 50n + 24n} late={25n + 5 * 50n + 24n}
.include benches/stage_parts.spi
.include cells/subadc.spice
.include cells/stage.spice

* IDLE INPUT
Vinp inp_source 0 0.6
Rinp inp_source vinp 25
Vinn inn_source 0 0.6
Rinn inn_source vinn 25

* DITHER AND DAC CHOICE
* Dither alternates, so the residue term of out / A cancels in the mean of two conversions.
Vbits bits_source 0 pulse(0 {vdd} 51n 100p 100p 49.9n 100n)
.include benches/bit_drivers.spi

* Read at conversions 4 and 5: one mismatch sample gave the same offset within 0.2 uV as at
* conversions 10 and 11, in half the run.
.option method=gear reltol=1e-3 klu
.save v(xstage.mp) v(xstage.mn)

.control
tran 1n 0.32u
let summing = v(xstage.mp) - v(xstage.mn)
meas tran first find summing at=$&early
meas tran second find summing at=$&late
let offset = 500 * (first + second)
echo "ota_offset_mv = $&offset"
.endc
.end
