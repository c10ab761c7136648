BOOLA vds_loop: loop gain of the P side's drain regulation in the gm stage
* The loop is opened at the gm cell's break pins XP and XPG by Middlebrook's two injections: a series
* voltage and then a shunt current, combined so that neither side's impedance skews the result.
.param iin_dc=0 ictrl_dc=12.5u

xbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZP ZN boola_split
xti 0 ZP ZN VTIG boola_ti
xgm VDDA 0 ZP ZN ICTRL VBN VCN VBP VCP OUTC XP XPG boola_gm
cwire_zp ZP 0 20f
cwire_zn ZN 0 20f
cwire_outc OUTC 0 40f

* loop break
vbreak XPG XP dc 0 ac 1
iinject 0 XPG dc 0 ac 0

* surroundings
vdda VDDA 0 {vdd}
vquiet QUIET 0 1.65
iin QUIET IIN dc {iin_dc}
rin_source IIN QUIET 1meg
cin_source IIN QUIET 5p
vpin_level PINLEVEL 0 1.1
iref 0 IREF 10u
rref_source IREF PINLEVEL 100meg
ictrl 0 ICTRL dc {ictrl_dc}
rctrl_source ICTRL PINLEVEL 100meg
vmid MID 0 {vdd / 2}
rload OUTC MID 10k
cload OUTC 0 2p

.control
set num_threads=1
save v(xp) v(xpg) i(vbreak)

* (control, input): the smallest and largest gain at both ends of the input range
foreach control 1u 12.5u
  foreach input -100u 100u
    alter ictrl dc = $control
    alter iin dc = $input
    alter vbreak acmag = 1
    alter iinject acmag = 0
    ac dec 40 100 1g
    set voltage_plot = $curplot
    alter vbreak acmag = 0
    alter iinject acmag = 1
    ac dec 40 100 1g
    let voltage_ratio = -{$voltage_plot}.v(xp) / {$voltage_plot}.v(xpg)
    let forward = -i(vbreak)
    let current_ratio = -forward / (forward + 1)
    let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    let pm_deg = 180 + phase_unity
    let unity_mhz = unity / 1e6
    let dc_gain_db = loop_db[0]
    echo "case ictrl=$control iin=$input"
    print pm_deg unity_mhz dc_gain_db
  end
end
.endc
.end
