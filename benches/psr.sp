BOOLA psr: output current per volt of VDDA ripple, gain 1, zero input, clock stopped
.param iin_dc=0 ictrl_dc=12.5u
.param iin_ac=0 iin_amp=0 vdda_ac=1 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.include surround.spice
.include static_digital.spice

.control
set num_threads=1
save i(vload)
ac lin 3 0.9meg 1.1meg
wrdata psr_out.txt i(vload)

* shares of the input conveyor, the trim DAC and the core, each rippled alone
alter @vdda[acmag] = 0
foreach block ccii trim core
  alter @vsup_$block[acmag] = 1
  ac lin 3 0.9meg 1.1meg
  wrdata psr_$block.txt i(vload)
  alter @vsup_$block[acmag] = 0
end
.endc
.end
