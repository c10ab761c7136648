#!/usr/bin/env tclsh
# Model bench: block simulations at the corner give the model's parameters, Icarus runs the model at
# ICTRL = 7.5 uA in both ranges and with a 1 MHz supply ripple, and the whole chain is simulated at the
# same points for comparison. The model then runs in the sensor's amplitude loop.
#
# tclsh model/model.tcl, from the project's root, under signoff (SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDD). Prints the parameters, gain_error_pct,
# gain_low_error_pct, ripple_error_pct and the loop's figures, and writes the loop's listings.

set root [pwd]
source [file join $root scripts waveform.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts settling.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# A deck's text with its includes read in. The core's schematic hierarchy is left out, since the
# netlist that signoff supplies carries boola_core as drawn and extracted.
proc inline {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set name [string trim $name {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {[file tail $name] eq "boola_core.spice"} continue
            append text [inline $name]
        } else {
            append text $line \n
        }
    }
    return $text
}

# Run one deck in the run folder; return the figures it printed as a dict.
proc simulate {name text} {
    set deck [file join $::run $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $::run $name.log]
    set here [pwd]
    cd $::run
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp (see $log): $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)measure.*failed}} {
        foreach line [split $output \n] {
            if {[regexp $pattern $line]} {
                error "$name.sp: $line"
            }
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the simulation printed no figure $name"
    }
    return [dict get $figures $name]
}

proc sweep {name} {
    return [waveform::signal [file join $::run $name]]
}

set run [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd [setting SIGNOFF_VDD]
set vddd [setting SIGNOFF_VDDD]
set references [inline [file join $root benches references.spice]]

set preamble ".include $header\n.include $netlist\n"
set supply "vdda VDDA 0 dc {vdd} ac 0\nxbias VDDA 0 IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias\n"
set fill [list @PREAMBLE@ $preamble @REFERENCES@ $references @SUPPLY@ $supply @VDD@ $vdd @VDDD@ $vddd]

# control lines for a -3 dB corner, 10 kHz reference
proc bandwidth {response name} {
    return [join [list "ac dec 20 10k 1g" "let response_db = db($response)" \
        "meas ac reference_db find response_db at=10k" "let corner_db = response_db * 0 + reference_db - 3" \
        "meas ac $name when response_db=corner_db fall=1" "print $name"] \n]
}
lappend fill @FRONT_F3DB@ [bandwidth {i(vzp) - i(vzn)} front_f3db] \
    @CORE_F3DB@ [bandwidth i(vload) core_f3db] @CORE_LOW_F3DB@ [bandwidth i(vload) core_low_f3db]

# front end: conveyor and splitter into the core's TI pair, sensed by 0 V sources
set front [simulate front [string map $fill {BOOLA model: front end, input current to the TI pair's differential current
@PREAMBLE@
.param ictrl_dc=12.5u
@REFERENCES@
@SUPPLY@
iin 0 IIN dc 0 ac 0
cin IIN 0 5p
xccii VDDA 0 IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA 0 SG VBN VCN VBP VCP ZPS ZNS boola_split
vzp ZPS ZP 0
vzn ZNS ZN 0
xcore VDDA 0 ZP ZN VTIG ICTRL VBN VCN VBP VCP OUTC XP XP XN XN RANGEH RANGEB boola_core
vrangeh RANGEH 0 0
vrangeb RANGEB 0 {vdd}
vout OUTC MID 0
vmid MID 0 {vdd / 2}

.control
set num_threads=1
save i(vzp) i(vzn)

* transfer
dc iin -100u 100u 25u
let d = i(vzp) - i(vzn)
wrdata front_dc.txt d

* quiescent currents into the TI pair
op
let ibp = i(vzp)
let ibn = i(vzn)
print ibp
print ibn

* bandwidth
alter @iin[acmag] = 1
@FRONT_F3DB@
.endc
.end
}]]
lassign [fit::polynomial [sweep front_dc.txt] 3] fe0 fe1 fe2 fe3

# trim DAC into IIN held at VREF: code 32, bits 0 to 4 set one at a time over it, and code 0 for bit 5
set trim [simulate trim [string map $fill {BOOLA model: trim DAC, current into IIN against code
@PREAMBLE@
.param ictrl_dc=12.5u
@REFERENCES@
@SUPPLY@
vsense IIN HELD 0
ehold HELD 0 VREF 0 1
xtrim VDDA 0 IIN VBN VCN VBP VCP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 boola_trim
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 0
vt5 T5 0 {vdd}
vtb0 TB0 0 {vdd}
vtb1 TB1 0 {vdd}
vtb2 TB2 0 {vdd}
vtb3 TB3 0 {vdd}
vtb4 TB4 0 {vdd}
vtb5 TB5 0 0

.control
set num_threads=1
save i(vsense)
op
let trim_code32 = i(vsense)
print trim_code32
foreach bit 0 1 2 3 4
  alter vt$bit dc = @VDD@
  alter vtb$bit dc = 0
  op
  let trim_bit$bit = i(vsense)
  print trim_bit$bit
  alter vt$bit dc = 0
  alter vtb$bit dc = @VDD@
end
alter vt5 dc = 0
alter vtb5 dc = @VDD@
op
let trim_bit5 = i(vsense)
print trim_bit5
.endc
.end
}]]
set trim_code32 [figure $trim trim_code32]
set weights {}
foreach bit {0 1 2 3 4} {
    lappend weights [expr {[figure $trim trim_bit$bit] - $trim_code32}]
}
lappend weights [expr {$trim_code32 - [figure $trim trim_bit5]}]

# the DAC's current at code 32 counts as front-end offset
set fe0 [expr {$fe0 + $fe1 * $trim_code32}]

# core: bias and the drawn core, driven at ZP and ZN by the front end's quiescent currents and a
# differential signal, into the pin switch and the 10 kOhm, 2 pF load
set ibp [figure $front ibp]
set ibn [figure $front ibn]
lappend fill @IBP@ $ibp @IBN@ $ibn
set core [simulate core [string map $fill {BOOLA model: core, TI pair's differential current to output current
@PREAMBLE@
.param ictrl_dc=12.5u
@REFERENCES@
@SUPPLY@
ibp 0 ZP dc @IBP@
ibn 0 ZN dc @IBN@
idiff ZN ZP dc 0 ac 0
xcore VDDA 0 ZP ZN VTIG ICTRL VBN VCN VBP VCP OUTC XP XP XN XN RANGEH RANGEB boola_core
vrangeh RANGEH 0 0
vrangeb RANGEB 0 {vdd}
xcalsw VDDA 0 OUTC IOUT RCAL VCAL CALH CALB boola_calsw
vcalh CALH 0 0
vcalb CALB 0 {vdd}
vload IOUT LOAD 0
rload LOAD MID 10k
cload LOAD 0 2p
vmid MID 0 {vdd / 2}

* one unit of the VBN line with its cascode, as the gm stage's reference of its source units
xunit UNIT_S VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunitc UNIT_D VCN UNIT_S 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit UNIT_D 0 {vdd - 1.2}

.control
set num_threads=1
save i(vload) i(vunit)

op
let unit_current = -i(vunit)
print unit_current

* transfer at full and half control; idiff carries half of the differential current
dc idiff -30u 30u 10u
wrdata core_full.txt i(vload)
alter ictrl dc = 6.25u
dc idiff -30u 30u 10u
wrdata core_half.txt i(vload)
alter ictrl dc = 12.5u

* bandwidth into the load
alter @idiff[acmag] = 1
@CORE_F3DB@

* low range at full control: transfer and bandwidth
alter vrangeh dc = @VDD@
alter vrangeb dc = 0
dc idiff -30u 30u 10u
wrdata core_low.txt i(vload)
@CORE_LOW_F3DB@
.endc
.end
}]]

# core fits against d = 2 idiff: y = K0 + K1 (d + B2 d^2 + B3 d^3)
proc core_terms {name} {
    set pairs {}
    foreach pair [sweep $name] {
        lappend pairs [list [expr {2.0 * [lindex $pair 0]}] [lindex $pair 1]]
    }
    lassign [fit::polynomial $pairs 3] k0 k1 k2 k3
    return [list $k0 $k1 [expr {$k2 / $k1}] [expr {$k3 / $k1}]]
}
lassign [core_terms core_full.txt] k0_full k1_full b2_full b3_full
lassign [core_terms core_half.txt] k0_half k1_half b2_half b3_half
lassign [core_terms core_low.txt] k0_low k1_low b2_low b3_low

# the eight source units of M_a each carry half of a VBN unit's current
set i0 [expr {4.0 * [figure $core unit_current]}]

# The whole chain at 7.5 uA in both ranges, as the gain bench measures it, and its supply ripple at
# 1 MHz, as the psr bench measures it. The ripple is taken from the chain because the front end's and the
# core's shares partly cancel there, which blocks driven by ideal sources do not show.
lappend fill @SURROUND@ [inline [file join $root benches surround.spice]] \
    @STATIC@ [inline [file join $root benches static_digital.spice]]
set chain [simulate chain [string map $fill {BOOLA model: whole chain at 7.5 uA control
@PREAMBLE@
.param iin_dc=0 ictrl_dc=7.5u
.param iin_ac=0 iin_amp=0 vdda_ac=1 ramp=0 ramp_time=10u cload=2p
.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 range=0
@SURROUND@
@STATIC@
.control
set num_threads=1
save i(vload)
dc iin -10u 10u 20u
let iout = i(vload)
let chain_gain = (iout[1] - iout[0]) / 20u
print chain_gain

* low range
alter vrange dc = @VDDD@
dc iin -10u 10u 20u
let iout = i(vload)
let chain_gain_low = (iout[1] - iout[0]) / 20u
print chain_gain_low
alter vrange dc = 0

alter ictrl dc = 12.5u
ac lin 3 0.9meg 1.1meg
let chain_ripple = mag(i(vload)[1])
print chain_ripple
.endc
.end
}]]
set chain_gain [figure $chain chain_gain]
set chain_gain_low [figure $chain chain_gain_low]
set ripple [figure $chain chain_ripple]

# model parameters for this corner
set parameters [dict create \
    I0 $i0 FE0 $fe0 FE1 $fe1 FE2 $fe2 FE3 $fe3 \
    K0_FULL $k0_full K1_FULL $k1_full B2_FULL $b2_full B3_FULL $b3_full \
    K0_HALF $k0_half B2_HALF $b2_half B3_HALF $b3_half K0_LOW $k0_low K1_LOW $k1_low \
    F_FRONT [figure $front front_f3db] F_CORE [figure $core core_f3db] \
    F_CORE_LOW [figure $core core_low_f3db] RIPPLE_A_PER_V $ripple]
foreach bit {0 1 2 3 4 5} weight $weights {
    dict set parameters TRIM_W$bit $weight
}
set channel [open [file join $run boola_params.svh] w]
puts $channel "// model parameters at corner [setting SIGNOFF_CORNER], written by model/model.tcl"
set entries {}
dict for {name value} $parameters {
    lappend entries [format "  .%s(%.9g)" $name $value]
}
puts $channel [join $entries ",\n"]
close $channel

# the model in Icarus: its gain at the same point, its ripple as the psr bench reads it, and the sensor's
# amplitude loop with boola_cal
proc model_run {bench sources args} {
    set vvp [file join $::run $bench.vvp]
    if {[catch {exec iverilog -g2012 -I $::run -o $vvp {*}$sources \
            [file join $::root model boola.sv] [file join $::root model boola_${bench}_tb.sv] 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $vvp +vdda=$::vdd +vddd=$::vddd {*}$args} output]} {
        error "the model's $bench run failed: $output"
    }
    return $output
}
proc model_figure {output figure} {
    if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "the model printed no $figure: $output"
    }
    return $value
}
set model_gain [model_figure [model_run gain {} +ictrl=7.5e-6 +range=0] model_gain]
set model_gain_low [model_figure [model_run gain {} +ictrl=7.5e-6 +range=1] model_gain]
set model_ripple [model_figure [model_run ripple {}] model_ripple]

# the amplitude loop: settling over every case and step, and range changes at the boundary
set listing [file join $run loop.txt]
set boundary_listing [file join $run loop_boundary.txt]
set output [model_run loop [list [file join $root rtl boola_cal.sv]] +out=$listing +boundary=$boundary_listing]
if {![regexp -line {^loop phases: (\d+) and (\d+)$} $output -> sweep_count boundary_count]} {
    error "the loop bench did not finish: $output"
}
set sweep [settling::summary $listing 1e4 0.5 0.01]
set boundary [settling::summary $boundary_listing 1e4 0.5 0.01]
if {[llength $sweep] != $sweep_count || [llength $boundary] != $boundary_count} {
    error "the loop listings hold [llength $sweep] and [llength $boundary] phases where the bench ran\
        $sweep_count and $boundary_count"
}
set settle_periods 0
set amplitude_error 0.0
set range_changes 0
foreach phase [concat $sweep $boundary] {
    set settle_periods [expr {max($settle_periods, [dict get $phase periods])}]
    set amplitude_error [expr {max($amplitude_error, [dict get $phase error_pct])}]
}
dict for {case changes} [settling::case_changes $boundary] {
    set range_changes [expr {max($range_changes, $changes)}]
}
foreach phase $sweep {
    puts [settling::describe $phase]
}
foreach phase $boundary {
    puts "[settling::describe $phase], boundary case [dict get $phase case]"
}
dict for {case changes} [settling::case_changes $boundary] {
    puts "loop: boundary case $case changed range $changes times"
}

# figures
foreach {name value} [list \
        i0_ua [expr {$i0 * 1e6}] \
        front_gain $fe1 \
        front_offset_ua [expr {-$fe0 / $fe1 * 1e6}] \
        core_gain_full $k1_full \
        core_gain_half $k1_half \
        core_offset_ua [expr {$k0_full * 1e6}] \
        core_gain_low $k1_low \
        core_offset_low_ua [expr {$k0_low * 1e6}] \
        trim_lsb_ua [expr {[lindex $weights 0] * 1e6}] \
        trim_msb_ua [expr {[lindex $weights 5] * 1e6}] \
        front_f3db_mhz [expr {[figure $front front_f3db] / 1e6}] \
        core_f3db_mhz [expr {[figure $core core_f3db] / 1e6}] \
        core_low_f3db_mhz [expr {[figure $core core_low_f3db] / 1e6}] \
        chain_gain_7p5 $chain_gain \
        model_gain_7p5 $model_gain \
        gain_error_pct [expr {100.0 * abs($model_gain - $chain_gain) / abs($chain_gain)}] \
        chain_gain_low_7p5 $chain_gain_low \
        model_gain_low_7p5 $model_gain_low \
        gain_low_error_pct [expr {100.0 * abs($model_gain_low - $chain_gain_low) / abs($chain_gain_low)}] \
        chain_ripple_uapv [expr {$ripple * 1e6}] \
        model_ripple_uapv [expr {$model_ripple * 1e6}] \
        ripple_error_pct [expr {100.0 * abs($model_ripple - $ripple) / $ripple}] \
        loop_settle_periods $settle_periods \
        loop_amplitude_error_pct $amplitude_error \
        loop_range_changes $range_changes] {
    puts [format "%s = %.6g" $name $value]
}
