BOOLA block split_offset: untrimmed offset of the conveyor and splitter, one mismatch sample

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
op
let offset_ua = 2e6 * (v(zp) - v(zn)) / 5k
echo "offset_ua = $&offset_ua"
.endc
.end
