BOOLA ctrl: DC gain against control current in both ranges
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=0 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload) v(vddd)
set gain_list = ( )
foreach value 1u 2.5u 5u 7.5u 10u 12.5u
  alter ictrl dc = $value
  dc iin -10u 10u 20u
  let iout = i(vload)
  let gain = (iout[1] - iout[0]) / 20u
  set gain_list = ( $gain_list $&gain )
end

setplot new
compose ictrl_points values 1u 2.5u 5u 7.5u 10u 12.5u
compose gain_points values $gain_list
setscale ictrl_points
wrdata ctrl_gain.txt gain_points

* low range
setplot dc1
let range_level = v(vddd)[0]
alter vrange dc = $&range_level
set gain_list = ( )
foreach value 1u 2.5u 5u 7.5u 10u 12.5u
  alter ictrl dc = $value
  dc iin -10u 10u 20u
  let iout = i(vload)
  let gain = (iout[1] - iout[0]) / 20u
  set gain_list = ( $gain_list $&gain )
end
setplot new
compose ictrl_points values 1u 2.5u 5u 7.5u 10u 12.5u
compose gain_points values $gain_list
setscale ictrl_points
wrdata ctrl_gain_low.txt gain_points
.endc
.end
