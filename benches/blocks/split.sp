BOOLA block split: splitter branch currents over the input and trim range

* Cells come in as schematics. Where they are listed cells of the configuration, signoff drops these
* copies and supplies its own (the drawn block's extraction in the front end's configuration).
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice

vdda VDDA 0 {vdd}
iref 0 IREF 10u
vpin_level PINLEVEL 0 1.1
rref_source IREF PINLEVEL 100meg
xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
rzp ZP 0 5k
rzn ZN 0 5k

* input plus trim current, -100 uA with code 0 up to +100 uA with code 63
vquiet QUIET 0 1.65
iin QUIET IIN dc 0
rin_source IIN QUIET 1meg
cwire_iin IIN 0 50f

.control
set num_threads=1
dc iin -116u 115.5u 0.5u
let i_p = v(zp) / 5k
let i_n = v(zn) / 5k
let out = 2 * (i_p - i_n)
let i_in = -116u + 0.5u * vector(length(out))

* branch floors and node swing
let i_p_min_ua = 1e6 * vecmin(i_p)
let i_n_min_ua = 1e6 * vecmin(i_n)
let zp_min = vecmin(v(zp))
let zp_max = vecmax(v(zp))
let zn_min = vecmin(v(zn))
let zn_max = vecmax(v(zn))
let hold_mv = 1000 * vecmax(abs(v(iin) - v(vref)))
echo "i_p_min_ua = $&i_p_min_ua"
echo "i_n_min_ua = $&i_n_min_ua"
echo "zp_min = $&zp_min"
echo "zp_max = $&zp_max"
echo "zn_min = $&zn_min"
echo "zn_max = $&zn_max"
echo "hold_max_mv = $&hold_mv"

* transfer at gain 1, a straight line through the ends and its largest miss
let n = length(out) - 1
let slope = (out[n] - out[0]) / (i_in[n] - i_in[0])
let line = out[0] + slope * (i_in - i_in[0])
let bend_ua = 1e6 * vecmax(abs(out - line))
echo "transfer = $&slope"
echo "bend_ua = $&bend_ua"
.endc
.end
