* bazmdac whole stage, 64 conversions of a -1 dBFS sine at 1.9 MHz
.param conversions=64 warmup=8
.include benches/stage_record.spi
