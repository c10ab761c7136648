* boola_trim testbench: output current over the code range, MSB step and VDDA ripple
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/boola_trim.spice
.include ../../build/xschem/boola_lsup.spice
* bias lines from the stand-in until boola_bias is in place
.include /tmp/boola_shared/bias_standin.spice

.param vdda=3.3 vddd=1.8
vdd_a vdda 0 {vdda} ac 1
vdd_d vddd 0 {vddd}
xbias vdda 0 vbn vcn vbp vcp bias_standin

* code bits at VDDD level, shifted up as in the top level
vb0 c0 0 0
vb1 c1 0 0
vb2 c2 0 0
vb3 c3 0 0
vb4 c4 0 0
vb5 c5 0 {vddd}
xls0 vddd 0 vdda 0 c0 t0 tb0 boola_lsup
xls1 vddd 0 vdda 0 c1 t1 tb1 boola_lsup
xls2 vddd 0 vdda 0 c2 t2 tb2 boola_lsup
xls3 vddd 0 vdda 0 c3 t3 tb3 boola_lsup
xls4 vddd 0 vdda 0 c4 t4 tb4 boola_lsup
xls5 vddd 0 vdda 0 c5 t5 tb5 boola_lsup

* IIN held at the CCII input level; i(vhold) is the net current into IIN
vhold iin 0 1.65
xdut vdda 0 iin vbn vcn vbp vcp t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 boola_trim

.control
set num_threads=1
let itrim = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level = 1.8 * (rest - 2 * floor(rest / 2))
    alter $source dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let itrim[code] = i(vhold)
  let code = code + 1
end

* code sweep
let lsb = (itrim[63] - itrim[0]) / 63
let i_code0 = itrim[0]
let i_code31 = itrim[31]
let i_code32 = itrim[32]
let i_code33 = itrim[33]
let i_code63 = itrim[63]
let dnl_msb = (itrim[32] - itrim[31]) / lsb - 1
let step = vector(63)
let inl = vector(64)
let n = 0
while n < 63
  let step[n] = (itrim[n + 1] - itrim[n]) / lsb - 1
  let n = n + 1
end
let n = 0
while n < 64
  let inl[n] = (itrim[n] - itrim[0]) / lsb - n
  let n = n + 1
end
let dnl_max = vecmax(abs(step))
let inl_max = vecmax(abs(inl))
print i_code0 i_code31 i_code32 i_code33 i_code63 lsb
print dnl_msb dnl_max inl_max

* VDDA ripple at code 32
alter vb5 dc = 1.8
foreach source vb0 vb1 vb2 vb3 vb4
  alter $source dc = 0
end
ac lin 1 1meg 1meg
let ripple_ua_per_v = mag(i(vhold)) * 1e6
print ripple_ua_per_v
.endc
.end
