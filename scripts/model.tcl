#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl : block fits, then the real-number model at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] eye.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval model {
    variable root         [file normalize [file join [file dirname [info script]] ..]]
    variable responsivity 0.3
    variable step         200e-12
    variable record_bits  100000
    variable settle_bits  1500
    variable ipp_ber      0.6e-6
    variable ipp_eye      4e-6
    variable seed         1
    # lower end of each range, average photocurrent
    variable lowest_high  2.07e-6
    variable lowest_low   10e-6
    # low range's fit, near its sensitivity
    variable fit_low      7e-6
    # noiseless eye against the transistors, where the chain is linear
    variable ipp_small    0.6e-6
    variable eye_settle   1524
    variable charge       1.602176634e-19
    variable sources      {}

    # Residual output offset counted against the sensitivity, at its worse
    # sign. Benches share no results under signoff, so this bench cannot
    # read the offset rows' mismatch runs. It takes the specification's
    # limit on the output offset (mean and 3 sigma), which every offset row
    # holds, and refers it to the input by the chain's mid-band gain.
    variable offset_out   15e-3

    # The fast mode's sense pole stays at the model's design target, and
    # its gains are fitted behind it (fit::fast_loop).
    variable fast_pole    1.732e6
}

# ============================================================================
# Environment and netlist
# ============================================================================

interp alias {} model::env {} spice::env

# Which blocks the netlist holds as schematics and which as extractions,
# from the comment line that signoff writes ahead of each block
proc model::netlist_sources {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {-> cell extracted} [regexp -all -inline -line {^\* (\w+)(, extracted by [^\n]*)?$} $text] {
        if {![regexp -line "^\\.subckt $cell\\s" $text]} {
            continue
        }
        if {$extracted ne ""} {
            dict set found $cell extracted
        } elseif {![dict exists $found $cell]} {
            dict set found $cell schematic
        }
    }
    foreach cell {tia postamp_cell offset_loop bias light_detector} {
        if {![dict exists $found $cell]} {
            error "netlist $path holds no block $cell"
        }
    }
    return $found
}

# Where a parameter comes from: its deck, the corner and the blocks it
# simulates, each extracted or schematic
proc model::origin {deck blocks} {
    variable sources
    set words {}
    foreach block $blocks {
        lappend words "$block [dict get $sources $block]"
    }
    return "from $deck at [env SIGNOFF_CORNER], [join $words {, }]"
}

# ============================================================================
# ngspice
# ============================================================================

proc model::includes {} {
    variable root
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach path {cells/postamp.spice cells/lomfiberfrontend.spice bench/lib/photodiode.spice bench/lib/fixture.spice} {
        lappend lines ".include [file join $root $path]"
    }
    return [join $lines "\n"]
}

interp alias {} model::simulate {} spice::simulate

interp alias {} model::logged {} spice::logged

# ============================================================================
# Block simulations
# ============================================================================

# Whole receiver from the photodiode, as the TIA's own bench connects it:
# AC of the TIA and of each post-amplifier cell, and .noise to the outputs,
# in the high range at 2 uA and the low range at fit_low average.
proc model::receiver_deck {} {
    variable fit_low
    set range {
ac dec 40 1k 5g
let zt = v(xfix.xdut.tia_p) - v(xfix.xdut.tia_n)
let o1 = v(xfix.xdut.xpost.o1p) - v(xfix.xdut.xpost.o1n)
let o2 = v(xfix.xdut.xpost.o2p) - v(xfix.xdut.xpost.o2n)
let o3 = v(outp) - v(outn)
let zt_ohm = mag(zt)
let zt_phase_deg = cph(zt) * 180 / pi
let cell1 = mag(o1 / zt)
let cell2 = mag(o2 / o1)
let cell3 = mag(o3 / o2)
let chain_ohm = mag(o3)
wrdata ac_RANGE.txt zt_ohm zt_phase_deg cell1 cell2 cell3 chain_ohm
noise v(outp, outn) vprobe dec 20 1k 2g 0
echo "onoise_RANGE = $&onoise_total"
setplot previous
wrdata noise_RANGE.txt inoise_spectrum
}
    return "model_receiver : whole receiver, AC and noise in both ranges
[includes]

.param iavg = 2u
.param low  = 0

vdd     vdd 0 {vdd}
vlight  light 0 0.5
vprobe  probe 0 dc 0 ac 1
vlow    low_range 0 {low * vdd}
vfast   fast 0 0
vrx     rx_en 0 {vdd}
xfix    vdd light probe low_range rx_en fast outp outn light_raw fixture ipp={2 * iavg}

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
[string map {RANGE high} $range]
alterparam low = 1
alterparam iavg = [format %g $fit_low]
reset
[string map {RANGE low} $range]
.endc
.end"
}

# The offset loop opened between the outputs and its sense inputs, as the
# loop-gain bench does, with ammeters in the source drains. A sense input
# held 0.6 V off its output drives the integrator to either rail. With
# fast high the loop is opened instead between the TIA's outputs and the
# fast transconductor, the slow path closed.
proc model::loop_deck {} {
    set range {
alterparam force = 0
reset
ac dec 40 100 100meg
let loop_gain = -(v(outp) - v(outn)) / (v(sense_p) - v(sense_n))
let loop_mag = mag(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi
wrdata loop_RANGE.txt loop_mag loop_phase_deg
alterparam force = 0.6
reset
op
let source_most = i(vsource_s) - i(vsource_r)
echo "most_RANGE = $&source_most"
alterparam force = -0.6
reset
op
let source_least = i(vsource_s) - i(vsource_r)
echo "least_RANGE = $&source_least"
alterparam force = 0
alterparam fast = 1
reset
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @vfinj_p[acmag] = 0.5
alter @vfinj_n[acmag] = 0.5
alter @vfinj_n[acphase] = 180
ac dec 40 100 100meg
let fast_gain = -(v(tia_p) - v(tia_n)) / (v(fsense_p) - v(fsense_n))
let loop_mag = mag(fast_gain)
let loop_phase_deg = cph(fast_gain) * 180 / pi
wrdata fast_RANGE.txt loop_mag loop_phase_deg
alterparam fast = 0
}
    return "model_loop : offset loop gain and full scale in both ranges
[includes]

.param iph_ua = 2
.param low    = 0
.param force  = 0
.param fast   = 0

vdd       vdd 0 {vdd}
vlow      low_range 0 {low * vdd}
vrx       rx_en 0 {vdd}
vfast     fast 0 {fast * vdd}

xbias     vdd 0 rx_en ib_tia ib_post ib_loop ib_det                          bias
xtia      vdd 0 in in_rep pd_bias tia_p tia_n low_range rx_en ib_tia         tia
xpost     vdd 0 tia_p tia_n outn outp ib_post rx_en                          postamp
xloop     vdd 0 sense_p sense_n fsense_p fsense_n loop_in loop_in_rep low_range rx_en fast ib_loop offset_loop
xdet      vdd 0 pd_bias light_raw rx_en ib_det                               light_detector
vsource_s loop_in     in     0
vsource_r loop_in_rep in_rep 0

cw_in     in      0  20f
cw_in_rep in_rep  0  10f
cw_pd     pd_bias 0  15f
cw_tia_p  tia_p   0  20f
cw_tia_n  tia_n   0  20f
cw_out_p  outp    0  20f
cw_out_n  outn    0  20f
cload_p   outp    0  50f
cload_n   outn    0  50f

vinj_p    sense_p outp dc {force}  ac 0.5
vinj_n    sense_n outn dc {-force} ac -0.5
vfinj_p   fsense_p tia_p dc 0 ac 0
vfinj_n   fsense_n tia_n dc 0 ac 0

xpd       in pd_bias jk ja photodiode
iph       jk ja {iph_ua * 1u}

.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
[string map {RANGE high} $range]
alterparam low = 1
alterparam iph_ua = 50
[string map {RANGE low} $range]
.endc
.end"
}

# The three cells fed from the bias block and loaded as in the cell bench,
# driven far past their limit
proc model::limit_deck {} {
    return "model_limit : post-amplifier cells driven to their limit
[includes]

vdd   vdd   0     {vdd}
ven   rx_en 0     {vdd}
xbias vdd 0 rx_en ib_tia ib_post ib_loop ib_det bias
xlt   ib_tia  ib_tia  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xll   ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
xld   ib_det  ib_det  0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

vcm   cm    0     {vdd - 0.4}
vip   sp    cm    0.2
vin   sn    cm    -0.2
rsp   sp    inp   100
rsn   sn    inn   100
xdut  vdd 0 inp inn outp outn ib_post rx_en postamp

clp   outp  0     50f
cln   outn  0     50f
csp   outp  0     10f
csn   outn  0     10f
rsnp  outp  0     230k
rsnn  outn  0     230k

.control
op
let limit1 = abs(v(xdut.o1p) - v(xdut.o1n))
let limit2 = abs(v(xdut.o2p) - v(xdut.o2n))
let limit3 = abs(v(outp) - v(outn))
echo \"limit1 = \$&limit1\"
echo \"limit2 = \$&limit2\"
echo \"limit3 = \$&limit3\"
.endc
.end"
}

# The decision bench's own deck, run here so that the two agree: its title
# and includes give way to the corner's header, netlist and the project's
# levels above the cells, and its vdd line goes, because the header sets
# vdd at the corner. No fit reads this run.
proc model::decision_deck {path includes} {
    if {![file readable $path]} {
        error "deck $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set required {
        {^\s*\.control\s*$} "control block"
        {^\s*noise\s}        "noise analysis"
        {^\s*\.end\s*$}     ".end line"
    }
    foreach {pattern what} $required {
        if {![regexp -line -nocase $pattern $text]} {
            error "deck $path holds no $what"
        }
    }
    set kept {}
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend kept $line
    }
    return "model_decision : whole chain, as the decision bench runs it\n$includes\n[join $kept "\n"]"
}

# The receiver over the eye benches' own stimulus at ipp_small, high range,
# from the loop's DC point. One PRBS7 period is enough for a linear chain,
# and the step limit of 100 ps moved the opening by 0.05 % against 20 ps.
# No fit reads this run.
proc model::eye_deck {} {
    variable root
    variable ipp_small
    return "model_eye : whole receiver, noiseless eye, high range
[includes]
.include [file join $root bench stim stim_eye.inc]

vdd     vdd 0 {vdd}
xstim   light stim_eye
vprobe  probe 0 0
vlow    low_range 0 0
vfast   fast 0 0
vrx     rx_en 0 {vdd}
xfix    vdd light probe low_range rx_en fast outp outn light_raw fixture ipp=[format %g $ipp_small]

.control
tran 5p 0.625u 0 100p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata eye_transistor.txt vdiff
.endc
.end"
}

# ============================================================================
# Fits
# ============================================================================

proc model::param {name value unit source} {
    variable params
    lappend params [list $name $value $unit $source]
    puts [format "param %-16s %-12.6g %-9s %s" $name $value $unit $source]
}

proc model::fit_receiver {} {
    variable sources
    variable step
    set receiver_blocks {tia postamp_cell offset_loop bias light_detector}
    foreach range {high low} {
        set table [fit::read_columns [file join [env SIGNOFF_DIR] ac_$range.txt]]
        set freqs [fit::column $table frequency]
        set zt [fit::column $table zt_ohm]
        set source [origin "model_receiver AC, $range range" $receiver_blocks]

        set zt0 [fit::at $freqs $zt 10e6]
        set bandwidth [fit::bandwidth $freqs $zt 10e6]
        # Fitted to 1.5 times the bandwidth, because up to the bandwidth alone
        # the TIA at ff_hot fits as a low-Q pair with one pole far above the
        # model's Nyquist frequency, where the bilinear transform fails.
        lassign [fit::second_order $freqs $zt $zt0 10e6 [expr {1.5 * $bandwidth}]] f0 q
        if {$f0 >= 0.4 / $step} {
            error "the TIA's $range-range pole pair fits at [format %.4g $f0] Hz, beyond the model's step"
        }
        param zt_$range $zt0 ohm $source
        param f0_$range $f0 Hz $source
        param q_$range $q {} $source
        set fitted($range) [list $freqs $zt [fit::column $table zt_phase_deg]]
        set transistor_bw($range) $bandwidth

        # Cells in place, from the high range, where they are small-signal.
        # Each cell's response flattens above its -3 dB point, so its pole is
        # fitted up to that point, where the chain's band lies.
        if {$range eq "high"} {
            foreach cell {1 2 3} {
                set gains [fit::column $table cell$cell]
                set gain [fit::at $freqs $gains 10e6]
                set corner [fit::bandwidth $freqs $gains 10e6 first]
                param cell${cell}_gain $gain V/V $source
                param cell${cell}_pole [fit::one_pole $freqs $gains $gain 10e6 $corner] Hz $source
            }
        }

        # zt files for the datasheet
        set channel [open [file join [env SIGNOFF_DIR] zt_$range.txt] w]
        puts $channel "# frequency_hz zt_ohm phase_deg"
        foreach f $freqs magnitude $zt phase [fit::column $table zt_phase_deg] {
            puts $channel [format "%.6e %.6e %.3f" $f $magnitude $phase]
        }
        close $channel
    }
    return [array get transistor_bw]
}

# The fit is weighted by the whole receiver's gain, so that it follows the
# output noise that the bit-error estimate uses.
proc model::fit_noise {log} {
    variable step
    set receiver_blocks {tia postamp_cell offset_loop bias light_detector}
    foreach range {high low} {
        set ac [fit::read_columns [file join [env SIGNOFF_DIR] ac_$range.txt]]
        set table [fit::read_columns [file join [env SIGNOFF_DIR] noise_$range.txt]]
        set freqs [fit::column $table frequency]
        set density [fit::column $table inoise_spectrum]
        set gains [lmap f $freqs {fit::at [fit::column $ac frequency] [fit::column $ac chain_ohm] $f}]
        lassign [fit::noise $freqs $density 2e9 $step [lmap gain $gains {expr {$gain * $gain}}]] white rise
        set source [origin "model_receiver .noise, $range range" $receiver_blocks]
        param noise_white_$range $white A2/Hz $source
        param noise_rise_$range $rise A2/Hz3 $source
        set fitted [lmap f $freqs {expr {sqrt($white + $rise * [fit::rise_shape $f $step])}}]
        puts [format "in_rms_%s_na = %.4g" $range [expr {1e9 * [fit::integrate $freqs $density 1e3 250e6]}]]
        puts [format "in_rms_%s_fit_na = %.4g" $range [expr {1e9 * [fit::integrate $freqs $fitted 1e3 250e6]}]]
        puts [format "out_noise_%s_mv = %.4g" $range [expr {1e3 * [logged $log onoise_$range]}]]
        if {$range eq "high"} {
            set channel [open [file join [env SIGNOFF_DIR] noise.txt] w]
            puts $channel "# frequency_hz transistor_a_rthz model_a_rthz"
            foreach f $freqs measured $density model $fitted {
                puts $channel [format "%.6e %.6e %.6e" $f $measured $model]
            }
            close $channel
        }
    }
}

proc model::fit_loop {log chain} {
    set loop_blocks {tia postamp_cell offset_loop bias light_detector}
    foreach range {high low} {
        set table [fit::read_columns [file join [env SIGNOFF_DIR] loop_$range.txt]]
        lassign [fit::phase_margin [fit::column $table frequency] [fit::column $table loop_mag] \
                     [fit::column $table loop_phase_deg]] unity margin
        lassign [fit::offset_loop $unity $margin [dict get $chain $range]] gain pole
        set source [origin "model_loop AC, $range range" $loop_blocks]
        param loop_gain_$range $gain A/Vs $source
        if {$range eq "high"} {
            param sense_pole $pole Hz $source
        }
        puts [format "loop_unity_%s_khz = %.4g" $range [expr {$unity / 1e3}]]
        puts [format "loop_pm_%s_deg = %.4g" $range $margin]

        set most [logged $log most_$range]
        set least [logged $log least_$range]
        if {$most <= $least} {
            error "the loop's full scale in the $range range is not ordered: $least to $most A"
        }
        set source [origin "model_loop DC, $range range" $loop_blocks]
        param loop_max_$range $most A $source
        param loop_min_$range $least A $source
    }

    variable fast_pole
    set tables [lmap range {high low} {fit::read_columns [file join [env SIGNOFF_DIR] fast_$range.txt]}]
    set fitted [fit::fast_loop {*}$tables [value zt_high] [value zt_low] $fast_pole]
    foreach range {high low} {
        set source [origin "model_loop AC with fast high, $range range" $loop_blocks]
        param loop_fast_gain_$range [dict get $fitted loop_fast_gain_$range] A/Vs $source
        puts [format "fast_unity_%s_khz = %.4g" $range [expr {[dict get $fitted fast_unity_$range] / 1e3}]]
        puts [format "fast_pm_%s_deg = %.4g" $range [dict get $fitted fast_margin_$range]]
    }
}

proc model::fit_limits {log} {
    set source [origin "model_limit DC" {postamp_cell bias}]
    foreach cell {1 2 3} {
        param cell${cell}_limit [logged $log limit$cell] V $source
    }
}

proc model::value {name} {
    variable params
    foreach entry $params {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 1]
        }
    }
    error "no parameter $name was fitted"
}

proc model::write_params {} {
    variable params
    set channel [open [file join [env SIGNOFF_DIR] params.txt] w]
    puts $channel "# parameter value unit source"
    foreach entry $params {
        lassign $entry name value unit source
        puts $channel [format "%-16s %-14.8g %-7s %s" $name $value [expr {$unit eq "" ? "1" : $unit}] $source]
    }
    close $channel
}

# ============================================================================
# Model runs
# ============================================================================

proc model::compile {name noisy} {
    variable root
    variable step
    set directory [env SIGNOFF_DIR]
    set sources [concat [list [file join $root bench model_tb.sv]] [lsort [glob [file join $root model *.sv]]]]
    exec iverilog -g2012 -P model_tb.STEP_S=$step -P model_tb.NOISY=$noisy \
        -o [file join $directory $name.vvp] {*}$sources 2>@1
}

proc model::run {name arguments} {
    variable seed
    set directory [env SIGNOFF_DIR]
    set command [list vvp -n [file join $directory $name.vvp] \
                     +model_params=[file join $directory params.txt] +seed=$seed {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "the model run $name failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model run $name reported: $line"
    }
}

# Bit sequence of a record, skipping the settling bits
proc model::sequence {order count skip} {
    if {$order == 7} {
        return [lrange [prbs::prbs7 [expr {$skip + $count}]] $skip end]
    }
    error "no PRBS$order generator here"
}

proc model::measure_eye {} {
    variable ipp_eye
    variable settle_bits
    set ui 4e-9
    set path [file join [env SIGNOFF_DIR] eye_model.txt]
    run clean [list +mode=eye +out=$path +order=7 +bits=259 +settle=[expr {$settle_bits - 1}] +ipp=$ipp_eye]
    set table [wave::read $path]
    set bits [sequence 7 254 $settle_bits]
    lassign [eye::measure [wave::column $table time] [wave::column $table vdiff] $bits \
                 [expr {$settle_bits * $ui}] $ui [expr {3 * $ui}]] width height
    puts [format "eye_width_ui = %.4f" $width]
    puts [format "eye_height_mv = %.2f" [expr {$height * 1000.0}]]
}

# Width and height (V) of a noiseless record of outp - outn, its bits
# sampled from start, as the eye benches measure them
proc model::eye_of {path start bits} {
    set ui 4e-9
    set table [wave::read $path]
    return [eye::measure [wave::column $table time] [wave::column $table vdiff] $bits $start $ui [expr {3 * $ui}]]
}

# The model's noiseless eye at ipp_small against the transistor run of
# eye_deck, over the first PRBS7 period of the eye benches' stimulus. The
# model settles for a whole number of periods, so its recorded bits are
# the stimulus's own.
proc model::compare_eye {} {
    variable root
    variable ipp_small
    variable eye_settle
    set ui 4e-9
    set bits [prbs::prbs7 127]
    set timing [prbs::timing [file join $root bench stim stim_eye.inc]]
    lassign [eye_of [file join [env SIGNOFF_DIR] eye_transistor.txt] [dict get $timing pattern_start] $bits] \
        transistor_width transistor_height
    set path [file join [env SIGNOFF_DIR] eye_small_model.txt]
    run clean [list +mode=eye +out=$path +order=7 +bits=132 +settle=[expr {$eye_settle - 1}] +ipp=$ipp_small]
    lassign [eye_of $path [expr {$eye_settle * $ui}] $bits] model_width model_height
    puts [format "eye_small_transistor_ui = %.4f" $transistor_width]
    puts [format "eye_small_model_ui = %.4f" $model_width]
    puts [format "eye_small_transistor_mv = %.2f" [expr {$transistor_height * 1000.0}]]
    puts [format "eye_small_model_mv = %.2f" [expr {$model_height * 1000.0}]]
    puts [format "eye_small_error_pct = %.3f" [error_pct $model_height $transistor_height]]
}

# The model's own sine sweep in one range. Returns the TIA's and the
# chain's -3 dB frequencies, the chain's gain at 10 MHz and its noise
# bandwidth.
proc model::bandwidth {range} {
    variable step
    set path [file join [env SIGNOFF_DIR] sweep_$range.txt]
    run clean [list +mode=sweep +out=$path +start=10e6 +stop=[expr {0.4 / $step}] +points=61 \
                   +low_range=[expr {$range eq "low"}]]
    set table [fit::read_columns $path]
    set freqs [fit::column $table frequency_hz]
    set chain [fit::column $table chain_ohm]
    return [list [fit::bandwidth $freqs [fit::column $table zt_ohm] 10e6] \
                 [fit::bandwidth $freqs $chain 10e6] [fit::at $freqs $chain 10e6] \
                 [fit::noise_bandwidth $freqs $chain 10e6]]
}

# One record of the noisy model: the clean samples at the best phase
# against the sigma of the model's own noise there. The record runs where
# the cells are still linear (0.6 uApp in the high range, the same output
# in the low range), and the samples are scaled to other levels from
# there. At the level of the limit the cells would compress the samples
# more than the noise and read optimistic, while the sign at the
# decision, and so the error, follows the linear chain.
proc model::record {range order ipp} {
    variable settle_bits
    variable record_bits
    set name [expr {$range eq "high" ? "prbs$order" : "low"}]
    set path [file join [env SIGNOFF_DIR] bits_${range}_prbs$order.txt]
    run noisy [list +mode=bits +out=$path +order=$order +bits=$record_bits +settle=$settle_bits +ipp=$ipp \
                   +low_range=[expr {$range eq "low"}]]
    set record [ber::read_record $path]
    set bits [dict get $record bits]
    lassign [ber::best_phase $bits [dict get $record clean]] phase lowest_one highest_zero
    set sigma [ber::sigma [lindex [dict get $record noise] $phase]]
    lassign [ber::split_distances $bits [lindex [dict get $record clean] $phase]] ones zeros
    puts [format "sigma_%s_mv = %.4g" $name [expr {$sigma * 1e3}]]
    puts [format "opening_%s_mv = %.4g" $name [expr {1e3 * min($lowest_one, -$highest_zero)}]]
    return [dict create ones [ber::histogram $ones] zeros [ber::histogram $zeros] sigma $sigma ipp $ipp order $order \
                chain 0.0 bandwidth 0.0 offset 0.0]
}

# A record's chain gain (ohm) and noise bandwidth (Hz), for the shot noise,
# and its output offset (V), referred to the input by that gain and printed
# there
proc model::with_chain {record name chain bandwidth} {
    variable offset_out
    if {$chain <= 0 || $bandwidth <= 0} {
        error "the $name chain's gain $chain and noise bandwidth $bandwidth must be positive"
    }
    puts [format "offset_%s_na = %.4g" $name [expr {1e9 * $offset_out / $chain}]]
    puts [format "noise_bandwidth_%s_mhz = %.4g" $name [expr {$bandwidth / 1e6}]]
    return [dict merge $record [dict create chain $chain bandwidth $bandwidth offset $offset_out]]
}

# Number of samples in a histogram
proc model::count {pairs} {
    set total 0
    foreach pair $pairs {
        incr total [lindex $pair 1]
    }
    return $total
}

# log10 of a record's error rate with its clean samples scaled by scale.
# The ones carry the photodiode's shot noise, 2 q I over the chain's noise
# bandwidth, while the zeros are dark at full extinction. The offset moves
# the threshold toward the ones or toward the zeros, whichever is worse.
proc model::rate_at {record scale} {
    variable charge
    set sigma [dict get $record sigma]
    set shot [expr {2.0 * $charge * $scale * [dict get $record ipp] * [dict get $record bandwidth] * [dict get $record chain] ** 2}]
    set sigma_one [expr {sqrt($sigma * $sigma + $shot)}]
    set ones [dict get $record ones]
    set zeros [dict get $record zeros]
    set worst -Inf
    foreach sign {1 -1} {
        set shift [expr {$sign * [dict get $record offset]}]
        set rate [ber::log10_mean [list \
            [list [count $ones] [ber::log10_rate $ones $sigma_one $scale $shift]] \
            [list [count $zeros] [ber::log10_rate $zeros $sigma $scale [expr {-$shift}]]]]]
        set worst [expr {max($worst, $rate)}]
    }
    return $worst
}

# Average photocurrent (A) and optical power (dBm) at which a record's
# error rate falls to 1e-12. The search starts with the worst bit at one
# sigma and doubles the scale until the rate is below the target.
proc model::sensitivity {record} {
    variable responsivity
    set worst [expr {min([lindex [dict get $record ones] 0 0], [lindex [dict get $record zeros] 0 0])}]
    if {$worst <= 0} {
        error "the eye is closed without noise, so the error rate never reaches 1e-12"
    }
    set low [expr {[dict get $record sigma] / $worst}]
    set high $low
    while {[rate_at $record $high] > -12} {
        set high [expr {2.0 * $high}]
        if {$high > 1e4 * $low} {
            error "the error rate stays above 1e-12 at 10^4 times the first scale"
        }
    }
    set scale [expr {$high == $low ? $low : [ber::solve_scale [list model::rate_at $record] -12 [expr {$high / 2.0}] $high]}]
    set ipp [expr {$scale * [dict get $record ipp]}]
    return [list [expr {$ipp / 2.0}] [ber::dbm $ipp $responsivity]]
}

# log10 of a record's error rate at an average photocurrent (A), full
# extinction
proc model::log10_rate {record average} {
    set scale [expr {2.0 * $average / [dict get $record ipp]}]
    return [rate_at $record $scale]
}

# The key of the greatest value in a dict, the worse of two sensitivities
# in dBm or of two error rates
proc model::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst ""
    dict for {key value} $values {
        if {![fit::is_number $value]} {
            error "value '$value' of $key is not a number"
        }
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $key
        }
    }
    return $worst
}

# Relative error of a model figure against the transistors', in percent
proc model::error_pct {model transistor} {
    if {![fit::is_number $model] || ![fit::is_number $transistor]} {
        error "cannot compare '$model' with '$transistor'"
    }
    if {$transistor <= 0} {
        error "the transistor figure $transistor is not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# Noise at the decision referred back to the input: the output's sigma
# (V) over the chain's mid-band transimpedance (ohm), in nA
proc model::referred_na {sigma chain} {
    if {$chain <= 0} {
        error "the chain's transimpedance $chain is not positive"
    }
    return [expr {1e9 * $sigma / $chain}]
}

# Error rate against average optical power, from the sensitivity less
# 4 dB to 2 dB above it
proc model::write_curve {path label record sensitivity_dbm} {
    variable responsivity
    set channel [open $path w]
    puts $channel "# power_dbm log10_ber (model, $label, PRBS[dict get $record order])"
    for {set tenth -40} {$tenth <= 20} {incr tenth 2} {
        set power [expr {$sensitivity_dbm + $tenth / 10.0}]
        set average [expr {1e-3 * pow(10.0, $power / 10.0) * $responsivity}]
        puts $channel [format "%.2f %.4f" $power [log10_rate $record $average]]
    }
    close $channel
}

# ============================================================================
# Main
# ============================================================================

proc model::main {} {
    variable root
    variable sources
    variable params {}
    variable ipp_ber
    variable lowest_high
    variable lowest_low
    set started [clock milliseconds]
    set sources [netlist_sources [env SIGNOFF_NETLIST]]

    set receiver_log [simulate model_receiver [receiver_deck] {ac_high.txt ac_low.txt noise_high.txt noise_low.txt}]
    set limit_log [simulate model_limit [limit_deck] {}]
    set loop_log [simulate model_loop [loop_deck] {loop_high.txt loop_low.txt fast_high.txt fast_low.txt}]

    set transistor_bw [fit_receiver]
    fit_limits $limit_log
    fit_noise $receiver_log
    set chain {}
    foreach range {high low} {
        dict set chain $range [expr {[value zt_$range] * [value cell1_gain] * [value cell2_gain] * [value cell3_gain]}]
    }
    fit_loop $loop_log $chain
    write_params

    # whole chain on transistors, apart from the fit
    set decision_log [simulate model_decision [decision_deck [file join $root bench decision.sp] [includes]] {}]
    simulate model_eye [eye_deck] {eye_transistor.txt}

    compile clean 0
    compile noisy 1
    lassign [bandwidth high] model_bw model_chain_bw model_chain_high model_band_high
    lassign [bandwidth low] - model_chain_low_bw model_chain_low model_band_low
    set bw [dict get $transistor_bw high]
    puts [format "bw_transistor_mhz = %.4g" [expr {$bw / 1e6}]]
    puts [format "bw_model_mhz = %.4g" [expr {$model_bw / 1e6}]]
    puts [format "bw_error_pct = %.3f" [error_pct $model_bw $bw]]
    set chain_bw [logged $decision_log bw_high_mhz]
    puts [format "chain_bw_transistor_mhz = %.4g" $chain_bw]
    puts [format "chain_bw_model_mhz = %.4g" [expr {$model_chain_bw / 1e6}]]
    puts [format "chain_bw_error_pct = %.3f" [error_pct [expr {$model_chain_bw / 1e6}] $chain_bw]]
    puts [format "chain_bw_low_transistor_mhz = %.4g" [logged $decision_log bw_low_mhz]]
    puts [format "chain_bw_low_model_mhz = %.4g" [expr {$model_chain_low_bw / 1e6}]]

    measure_eye
    compare_eye

    # high range, PRBS7 and PRBS15, the worse counts
    set levels {}
    set rates {}
    foreach order {7 15} {
        set records($order) [with_chain [record high $order $ipp_ber] high_prbs$order $model_chain_high $model_band_high]
        lassign [sensitivity $records($order)] average level
        puts [format "sensitivity_prbs%d_dbm = %.4f" $order $level]
        dict set levels $order $level
        dict set rates $order [log10_rate $records($order) $lowest_high]
    }
    set order [worst $levels]
    set high $records($order)
    lassign [sensitivity $high] average level
    puts [format "sensitivity_dbm = %.4f" $level]
    puts [format "sensitivity_high_ua = %.4g" [expr {$average * 1e6}]]
    puts [format "ber_high_log10 = %.3f" [dict get $rates [worst $rates]]]
    write_curve [file join [env SIGNOFF_DIR] ber_high.txt] "high range" $high $level

    # low range, PRBS15 at the same output as the high range's record
    set low [with_chain [record low 15 [expr {$ipp_ber * [value zt_high] / [value zt_low]}]] low $model_chain_low $model_band_low]
    lassign [sensitivity $low] low_average low_level
    puts [format "sensitivity_low_dbm = %.4f" $low_level]
    puts [format "sensitivity_low_ua = %.4g" [expr {$low_average * 1e6}]]
    puts [format "ber_low_log10 = %.3f" [log10_rate $low $lowest_low]]
    write_curve [file join [env SIGNOFF_DIR] ber_low.txt] "low range" $low $low_level

    # noise at the decision, the model's sigma referred by its own chain
    set noise [logged $decision_log noise_high_na]
    set model_noise [referred_na [dict get $high sigma] $model_chain_high]
    puts [format "decision_noise_transistor_na = %.4g" $noise]
    puts [format "decision_noise_model_na = %.4g" $model_noise]
    puts [format "decision_noise_error_pct = %.3f" [error_pct $model_noise $noise]]

    # low range at 10 uA on transistors, against the model fitted at fit_low
    set noise_low [logged $decision_log noise_low_na]
    set model_noise_low [referred_na [dict get $low sigma] $model_chain_low]
    puts [format "decision_noise_low_transistor_na = %.4g" $noise_low]
    puts [format "decision_noise_low_model_na = %.4g" $model_noise_low]
    puts [format "decision_noise_low_error_pct = %.3f" [error_pct $model_noise_low $noise_low]]

    puts [format "bench_minutes = %.2f" [expr {([clock milliseconds] - $started) / 60000.0}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
