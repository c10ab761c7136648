BOOLA block trim: DAC current over the code range, MSB step, VDDA ripple and supply current

* Cells come in as schematics. Where they are listed cells of the configuration, signoff drops these
* copies and supplies its own (the drawn block's extraction in the front end's configuration).
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_lsup.spice
.include ../../build/xschem/boola_trim.spice
.csparam vlogic={vddd}

* supplies, the DAC on its own VDDA source so that its current can be read
vdd_a vdda 0 {vdd} ac 1
vdd_trim vdda vdda_trim 0
vdd_d vddd 0 {vddd}

* bias from the real cell, IREF with 100 MOhm to its pin level
xbias vdda 0 iref vbn vcn vbp vcp vref vtig vcal boola_bias
iref_src 0 iref 10u
vref_lvl iref_lvl 0 1.1
rref iref iref_lvl 100meg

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

* IIN held at the CCII input level, i(vhold) is the current out of IIN
vhold iin 0 1.65
xdut vdda_trim 0 iin vbn vcn vbp vcp t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 boola_trim

.control
set num_threads=1
let itrim = vector(64)
let ripple = vector(64)
let isupply = vector(64)
let code = 0
while code < 64
  let rest = code
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level = $&vlogic * (rest - 2 * floor(rest / 2))
    alter $source dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let itrim[code] = i(vhold)
  let isupply[code] = i(vdd_trim)
  ac lin 1 1meg 1meg
  let ripple[code] = mag(i(vhold))
  destroy
  let code = code + 1
end

* code sweep, currents in uA
let lsb = (itrim[63] - itrim[0]) / 63
let step = vector(63)
let n = 0
while n < 63
  let step[n] = (itrim[n + 1] - itrim[n]) / lsb - 1
  let n = n + 1
end
let inl = vector(64)
let n = 0
while n < 64
  let inl[n] = (itrim[n] - itrim[0]) / lsb - n
  let n = n + 1
end
let i_code0_ua = 1e6 * itrim[0]
let i_code32_ua = 1e6 * itrim[32]
let i_code63_ua = 1e6 * itrim[63]
let lsb_ua = 1e6 * lsb
let dnl_msb = step[31]
let dnl_max = vecmax(abs(step))
let step_min = 1 + vecmin(step)
let inl_max = vecmax(abs(inl))
let ripple_max_ua_per_v = 1e6 * vecmax(ripple)
let ripple_code32_ua_per_v = 1e6 * ripple[32]
let idd_code32_ua = 1e6 * isupply[32]
let idd_max_ua = 1e6 * vecmax(isupply)
echo "i_code0_ua = $&i_code0_ua"
echo "i_code32_ua = $&i_code32_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "lsb_ua = $&lsb_ua"
echo "dnl_msb = $&dnl_msb"
echo "dnl_max = $&dnl_max"
echo "step_min_lsb = $&step_min"
echo "inl_max = $&inl_max"
echo "ripple_max_ua_per_v = $&ripple_max_ua_per_v"
echo "ripple_code32_ua_per_v = $&ripple_code32_ua_per_v"
echo "idd_code32_ua = $&idd_code32_ua"
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
