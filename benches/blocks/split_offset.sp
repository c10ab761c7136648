* boola_ccii and boola_split untrimmed offset over fixed-seed mismatch samples
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/xschem/boola_bias.spice
.include ../../build/xschem/boola_ccii.spice
.include ../../build/xschem/boola_split.spice
.param vdd=3.3
.temp 27

vdda VDDA 0 {vdd}
iref 0 IREF 10u
vpin_level PINLEVEL 0 1.1
rref_source IREF PINLEVEL 100meg
xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
rzp ZP 0 5k
rzn ZN 0 5k
vquiet QUIET 0 1.65
rin_source IIN QUIET 1meg

.control
set num_threads=1
let samples = 30
let offsets = vector(samples)
let seed = 1

* Each pass reseeds and re-reads the deck, so every device gets a fresh mismatch draw.
while seed le samples
  setseed $&seed
  mc_source
  op
  let offsets[seed - 1] = 2e6 * (v(zp) - v(zn)) / 5k
  let seed = seed + 1
end

let mean_ua = mean(offsets)
let sigma_ua = sqrt(mean((offsets - mean_ua) ^ 2) * samples / (samples - 1))
let worst_ua = vecmax(abs(offsets))
print offsets
echo "samples = $&samples"
echo "offset_mean_ua = $&mean_ua"
echo "offset_sigma_ua = $&sigma_ua"
echo "offset_worst_ua = $&worst_ua"
.endc
.end
