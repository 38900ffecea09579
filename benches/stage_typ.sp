* bazmdac whole stage, 200 conversions of a -1 dBFS sine at 1.9 MHz, coherent
.param conversions=200 warmup=8
.include benches/stage_record.spi
