BOOLA bw: -3 dB bandwidth at gain 1 and in the low range at 0.125, into 10 kOhm and 2 pF
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=1 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload) v(xdut.zp) v(xdut.zn) v(vddd)
ac dec 40 1k 100meg
let response_db = db(i(vload))
meas ac reference_db find response_db at=1k
let corner_db = response_db * 0 + reference_db - 3
meas ac f3db when response_db=corner_db fall=1
let f3db_khz = f3db / 1e3
let gain_1k = 10 ^ (reference_db / 20)
print f3db_khz gain_1k

* front-end peaking: the splitter's differential output per input current, above 1 MHz against 1 kHz
let frontend_db = db(v(xdut.zp) - v(xdut.zn))
meas ac frontend_1k_db find frontend_db at=1k
meas ac frontend_peak_db max frontend_db from=1meg to=100meg
let frontend_peaking_db = frontend_peak_db - frontend_1k_db
print frontend_peaking_db

* low range at full control
op
let range_level = v(vddd)
alter vrange dc = $&range_level
ac dec 40 1k 100meg
let response_db = db(i(vload))
meas ac reference_low_db find response_db at=1k
let corner_db = response_db * 0 + reference_low_db - 3
meas ac f3db_low when response_db=corner_db fall=1
let f3db_low_khz = f3db_low / 1e3
let gain_low_1k = 10 ^ (reference_low_db / 20)
print f3db_low_khz gain_low_1k
.endc
.end
