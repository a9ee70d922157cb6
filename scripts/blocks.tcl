# block runs that give the real-number model its figures at this corner and seed

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Boltzmann constant times temperature is taken from the corner
    variable boltzmann 1.380649e-23
}

# The residue bench netlist without its solver pacing, at the default relative and truncation
# tolerances and a 5 ns print step: the coefficient runs read only the settled sampling instants,
# never the settling windows. Against the bench's own settings this moved a by 0.01 %, k1 by 0.15 %
# and G by 0.003 % at tt. The bench's eased truncation tolerance is left out here, because at the
# default relative tolerance it moved a by 0.0016.
proc blocks::residue_netlist {} {
    variable root
    set source [decks::read_text [file join $root benches residue.sp]]
    set start [string first "\n.control" $source]
    if {$start < 0} {
        error "benches/residue.sp has no .control section"
    }
    set netlist [join [lrange [split [string range $source 0 $start] \n] 1 end] \n]
    set changes {
        pace_from=190n pace_from=10u
        ".option reltol=1e-4 method=gear" ".option method=gear"
        ".option trtol=20" ""
    }
    foreach {old new} $changes {
        if {[string first $old $netlist] < 0} {
            error "benches/residue.sp no longer sets $old"
        }
    }
    return [string map $changes $netlist]
}

# an element line of the residue bench with its continuation lines, which must appear once
proc blocks::element {netlist name} {
    set found [regexp -all -inline "(?ni)^[string map {. \\.} $name]\\s.*(?:\\n\\+.*)*" $netlist]
    if {[llength $found] != 1} {
        error "benches/residue.sp defines [llength $found] elements named $name, not one"
    }
    return [lindex $found 0]
}

# a voltage source of the residue bench set to a constant, on its own nodes
proc blocks::hold_source {netlist name value} {
    set old [blocks::element $netlist $name]
    set nodes [lrange [regexp -inline -all {\S+} $old] 1 2]
    set at [string first $old $netlist]
    return [string replace $netlist $at [expr {$at + [string length $old] - 1}] "$name $nodes $value"]
}

# G, a, k1, output offset and stage-2 step from the four conversions of the residue bench. The
# stage-2 comparator is held in reset: the bench forces the stage-2 codes, so its decisions are
# never used, and its six latch events a period cost a sixth of the Newton iterations. Against the
# comparator clocked this moved G by 0.001 %, a by 0.00002 and the offset by 2 uV at tt. The
# bench's netlist brings KLU, which takes a third off the run. The run ends before the amplify
# phase of period 3 closes.
proc blocks::write_residue {folder} {
    set netlist [blocks::hold_source [blocks::residue_netlist] vcmp2 0]
    set body "$netlist
.control
set num_threads=1
save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 5n 3.9u
let tick = 31.25n
let points = length(time)
let vd = v(outp) - v(outn)
let final = vector(4)
let n = 0
while n < 4
  let ismp = floor(points - mean(time ge (32*n + 28.5)*tick)*points + 0.5)
  let final\[n\] = vd\[ismp\]
  let n = n + 1
end
let refs = vector(3)
let j = 0
while j < 3
  let kr = floor(points - mean(time ge (32*j + 41.9)*tick)*points + 0.5)
  let refs\[j\] = v(vrefp)\[kr\] - v(vrefn)\[kr\]
  let j = j + 1
end
let e2_0 = final\[0\] - refs\[0\]*39/77
let e2_1 = final\[1\] - refs\[1\]*27/77
let e2_2 = final\[2\] + refs\[2\]*39/77
let a = (final\[2\] - final\[1\])/(e2_1 - e2_0)
let k1 = (final\[1\] - final\[3\] + a*(e2_2 - e2_0))/e2_1
let kin = floor(points - mean(time ge 250n)*points + 0.5)
let vin = v(vinp)\[kin\] - v(vinn)\[kin\]
* periods 0 and 1 differ by the 50 mV step of the last stage-1 bit, and by a e2 of period 0
let gain = (final\[0\] - final\[1\] + a*e2_0)/50m
let offset = final\[0\] - gain*vin
let lsb2 = 2*refs\[0\]/77
echo \"gain = \$&gain\"
echo \"a = \$&a\"
echo \"k1 = \$&k1\"
echo \"residue_offset_v = \$&offset\"
echo \"stage2_lsb_v = \$&lsb2\"
.endc
.end
"
    set deck [file join $folder residue.sp]
    decks::write $deck [decks::assemble "residue coefficient run" $body]
    return $deck
}

# stage-1 bit weights, input-referred, with this sample's mismatch: both halves sample +-0.2 V,
# each bit steps from vcm to its reference and back in turn, then both halves sample -+0.2 V.
# A bit is held for 50 ns and given 30 ns to return, because the reference and vcm paths settle to
# 0.1 mV only after about 40 ns at ss. Each step is taken from the settled sample before any bit
# moved, since the top plates float and the charge sets the final value.
proc blocks::write_weights {folder} {
    set bits {0 1 2 3 4 5}
    # sampling as long as the converter's, 230 ns
    set track 230
    set first_bit [expr {$track + 20}]
    set hold 50
    set pitch [expr {$hold + 30}]
    set second [expr {$first_bit + 6 * $pitch}]
    set again [expr {$second + 10}]
    set lines "vsupply vdda 0 {vdd}
vrp refp 0 1.3
rrp refp vrefp 10
vrn refn 0 0.5
rrn refn vrefn 10
vcm0 cm 0 0.9
rcm cm vcm 10
vip ip 0 pwl(0 1.1 ${second}n 1.1 [expr {$second + 1}]n 0.7)
rip ip vinp 500
vin in 0 pwl(0 0.7 ${second}n 0.7 [expr {$second + 1}]n 1.1)
rin in vinn 500
"
    # top plates open 2 ns before the bottom plates leave the input
    append lines [blocks::gate smp "0 {vdd} [expr {$track + 2}]n {vdd} [expr {$track + 3}]n 0\
        ${again}n 0 [expr {$again + 1}]n {vdd} [expr {$again + $track + 2}]n {vdd}\
        [expr {$again + $track + 3}]n 0"]
    append lines [blocks::gate tsmp "0 {vdd} ${track}n {vdd} [expr {$track + 1}]n 0\
        ${again}n 0 [expr {$again + 1}]n {vdd} [expr {$again + $track}]n {vdd}\
        [expr {$again + $track + 1}]n 0"]
    foreach bit $bits {
        set on [expr {$first_bit + $pitch * $bit}]
        set off [expr {$on + $hold}]
        # the bit leaves vcm while it is at its reference, and while both halves sample
        append lines [blocks::gate mid$bit "0 0 [expr {$track + 4}]n 0 [expr {$track + 5}]n {vdd}\
            ${on}n {vdd} [expr {$on + 1}]n 0 [expr {$off + 1}]n 0 [expr {$off + 2}]n {vdd}\
            [expr {$again - 2}]n {vdd} [expr {$again - 1}]n 0 [expr {$again + $track + 4}]n 0\
            [expr {$again + $track + 5}]n {vdd}"]
        append lines [blocks::gate up$bit "0 0 [expr {$on + 1}]n 0 [expr {$on + 2}]n {vdd} ${off}n {vdd}\
            [expr {$off + 1}]n 0"]
    }
    set p_bits [join [lmap bit $bits {set bit "g_up${bit}_b"}] " "]
    set n_bits [join [lmap bit $bits {set bit "g_up$bit"}] " "]
    set mids [join [lmap bit $bits {set bit "g_mid$bit"}] " "]
    set mids_b [join [lmap bit $bits {set bit "g_mid${bit}_b"}] " "]
    set off_p [join [lmap bit $bits {set bit 0}] " "]
    set off_n [join [lmap bit $bits {set bit vdda}] " "]
    append lines "
* the p half goes to vrefp on its bit, the n half to vrefn
xc1p t1p vinp vrefp vrefn vcm g_smp g_smp_b g_tsmp g_tsmp_b $p_bits $off_p $mids $mids_b vdda 0 cdac1
xc1n t1n vinn vrefp vrefn vcm g_smp g_smp_b g_tsmp g_tsmp_b $off_n $n_bits $mids $mids_b vdda 0 cdac1
* summing-node and comparator load of the top plates
ctp t1p 0 60f
ctn t1n 0 60f
"
    set measures ""
    foreach bit $bits {
        set on [expr {$first_bit + $pitch * $bit}]
        append measures "meas tran after$bit find vd at=[expr {$on + $hold - 1}]n\n"
    }
    set stop [expr {$again + $track + 50}]
    # The tolerance is tightened in place of capping the step at 0.1 ns, which spent most of the
    # run on the held bits. The weights moved by at most 2 uV at tt and ss, and the run takes a
    # fifth of the time.
    set body "$lines
.option reltol=1e-4
.control
set num_threads=1
save v(t1p) v(t1n)
tran 1n ${stop}n
let vd = v(t1p) - v(t1n)
meas tran first find vd at=[expr {$first_bit - 2}]n
meas tran second find vd at=[expr {$stop - 2}]n
$measures
* a fresh +-0.4 V sample, both in V of top-plate difference a V of input difference
let input_gain = (second - first)/0.8
[join [lmap bit $bits {set bit "let weight${bit}_v = (after$bit - first)/input_gain\necho \"weight${bit}_v = \$&weight${bit}_v\""}] \n]
echo \"input_gain = \$&input_gain\"
.endc
.end
"
    set deck [file join $folder weights.sp]
    decks::write $deck [decks::assemble "stage-1 bit weights" $body]
    return $deck
}

# a gate line and its complement from the bench, with 1 ns edges
proc blocks::gate {name points} {
    return "vg_$name g_$name 0 pwl($points)\nbg_${name}_b g_${name}_b 0 v = {vdd} - v(g_$name)\n"
}

# count of MIM instances in one subcircuit of a netlist whose names match a pattern
proc blocks::count_units {path subcircuit pattern} {
    set count 0
    foreach line [split [blocks::subcircuit_text $path $subcircuit] \n] {
        if {[regexp -nocase $pattern $line] && [string match -nocase *cap_mim_m3_1* $line]} {
            incr count
        }
    }
    if {$count == 0} {
        error "no $pattern units in subcircuit $subcircuit of $path"
    }
    return $count
}

# noise of each named term from .noise, integrated over the sweep, as V rms estimates; the
# capacitor sizes come from the netlists: C_AZ from the ring amplifier that signoff supplies, the
# C_RES plates from the drawn stage's schematic, which its extraction replaces
proc blocks::write_noise {folder} {
    variable root
    set residue [file join $root spice residue.spice]
    set cres2 [blocks::count_units $residue residue {^\s*xcr2p[0-9]+\s}]
    set cres1 [blocks::count_units $residue residue {^\s*xcr1ap[0-9]+\s}]
    set caz [blocks::count_units $::env(SIGNOFF_NETLIST) ringamp {^\s*xcaz[0-9]+\s}]
    set supplies "vsupply vdda 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcm0 vcm 0 0.9
vhigh high 0 {vdd}
"
    # The sampling and sharing networks are a circuit of their own, which the deck loads after
    # the ring-amplifier term. Every .noise solves the DC point and sweeps every device of its
    # circuit, so beside the residue stage each small term cost as much as the ring amplifier's.
    # Its DC point is taken by gmin stepping, as beside the residue stage, because plain Newton
    # leaves the top plates 1.6 uV off vcm and that moves the sampling noise by 0.3 %. Under
    # mismatch its units take other draws of the seed than they took beside the residue stage.
    set terms [file join $folder noise_terms.sp]
    decks::write $terms [decks::assemble "noise of the sampling and sharing terms" "
.option noopiter
$supplies
* stage-1 sampling network, top plates at vcm while the bottom plates track the input
vtrack track 0 0.9 ac 1
rtrack track trackin 500
xs1p s1p trackin vrefp vrefn vcm high 0 high 0 high high high high high high 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high vdda 0 cdac1
xs1n s1n trackin vrefp vrefn vcm high 0 high 0 high high high high high high 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high vdda 0 cdac1

* one C_RES2 plate, one C_RES1 plate and one C_AZ behind their switches
vshare share 0 0.9 ac 1
xswr2 share r2 high 0 vdda 0 tgate
[blocks::units cr2 r2 $cres2]
xswr1 share r1 high 0 vdda 0 tgate
[blocks::units cr1 r1 $cres1]
xswaz share az high 0 vdda 0 tgate
[blocks::units caz az $caz]

.end
"]
    set body "
[blocks::biased_residue]
$supplies

* residue stage in amplify, its DC point held by noiseless resistors across the stage; the
* auto-zero removes noise below about 1/(2 pi 0.8 us), so the output noise is taken from 200 kHz
vsum sum 0 0.9 ac 1
xc1p t1p sum vrefp vrefn vcm 0 high 0 high high high high high high high 0 0 0 0 0 0 high high high
+ high high high 0 0 0 0 0 0 vdda 0 cdac1
xc1n t1n sum vrefp vrefn vcm 0 high 0 high high high high high high high 0 0 0 0 0 0 high high high
+ high high high 0 0 0 0 0 0 vdda 0 cdac1
* az off, en and amp on, C_RES2 on the summing nodes, C_RES1 set a on the top plates, set b in reset
xres t1p t1n outp outn t2p t2n vcm vdda 0 0 high high 0 high 0 0 high 0 high 0 high high 0 0 high
+ 0 high 0 high high 0 residue_biased
rbiasp outp t1p 1e9 noisy=0
rbiasn outn t1n 1e9 noisy=0
xc2p t2p outp vrefp vrefn vcm high 0 high 0 high high high high high high 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high vdda 0 cdac2
xc2n t2n outn vrefp vrefn vcm high 0 high 0 high high high high high high 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high vdda 0 cdac2

.control
set num_threads=1
op
let out_common = (v(outp) + v(outn))/2
echo \"out_common_v = \$&out_common\"
noise v(outp,outn) vsum dec 10 200k 100g
setplot noise2
let noise_ring_amplifier_v = onoise_total
echo \"noise_ring_amplifier_v = \$&noise_ring_amplifier_v\"
setplot const
source $terms
noise v(s1p,s1n) vtrack dec 10 1k 100g
setplot noise4
let noise_sampling_v = onoise_total
echo \"noise_sampling_v = \$&noise_sampling_v\"
setplot const
noise v(r2) vshare dec 10 1k 100g
setplot noise6
let noise_cres2_v = onoise_total
echo \"noise_cres2_v = \$&noise_cres2_v\"
setplot const
noise v(r1) vshare dec 10 1k 100g
setplot noise8
let noise_cres1_v = onoise_total
echo \"noise_cres1_v = \$&noise_cres1_v\"
setplot const
noise v(az) vshare dec 10 1k 100g
setplot noise10
let noise_caz_v = onoise_total
echo \"noise_caz_v = \$&noise_caz_v\"
.endc
.end
"
    set deck [file join $folder noise.sp]
    decks::write $deck [decks::assemble "noise of the named terms" $body]
    return $deck
}

# Comparators at their decision point, clock high and both inputs at vcm, with the kit's mismatch
# switched off for this deck alone: with mismatch the DC point of a StrongARM latches, and its
# input-referred noise would read the collapsed gain of a decided latch. Noise is taken between
# the integration nodes, input-referred, and integrated up to 1 GHz, about the bandwidth of a
# decision that integrates for half a nanosecond.
proc blocks::write_comparators {folder} {
    set body "
.param MC_MM_SWITCH=0
vsupply vdda 0 {vdd}
vhigh high 0 {vdd}
vcm vcm 0 0.9
vk1 k1in vcm 0 ac 1
xk1 k1in vcm high k1p k1n vdda 0 strongarm1
vk2 k2in vcm 0 ac 1
xk2 k2in vcm high k2p k2n vdda 0 strongarm2

.control
set num_threads=1
op
let balance1 = abs(v(xk1.xp) - v(xk1.xn))
let balance2 = abs(v(xk2.xp) - v(xk2.xn))
echo \"balance1_v = \$&balance1\"
echo \"balance2_v = \$&balance2\"
noise v(xk1.dp,xk1.dn) vk1 dec 10 1k 1g
setplot noise2
let noise_comparator1_v = inoise_total
echo \"noise_comparator1_v = \$&noise_comparator1_v\"
setplot const
noise v(xk2.dp,xk2.dn) vk2 dec 10 1k 1g
setplot noise4
let noise_comparator2_v = inoise_total
echo \"noise_comparator2_v = \$&noise_comparator2_v\"
.endc
.end
"
    set deck [file join $folder comparators.sp]
    decks::write $deck [decks::assemble "comparator noise at the decision point" $body]
    return $deck
}

# text of one subcircuit of a netlist, from its .subckt line to its .ends line, or nothing when
# the netlist does not define it
proc blocks::subcircuit_text {path name} {
    set text [decks::read_text $path]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text match]} {
        return ""
    }
    set start [string first $match $text]
    if {![regexp -nocase -indices -start $start -line {^\s*\.ends\M.*$} $text ends]} {
        error "subcircuit $name of $path has no .ends"
    }
    return [string range $text $start [lindex $ends 1]]
}

# The residue stage of the noise deck, from its schematic, with a noiseless 1 Gohm path across each
# C_AZ and each CST: the gates behind them have no DC path in amplify, so ngspice would put them
# where leakage balances and the outputs at a rail. The extraction's wiring is left out of this
# estimate.
proc blocks::biased_residue {} {
    variable root
    foreach {part path} [list ringamp $::env(SIGNOFF_NETLIST) residue [file join $root spice residue.spice]] {
        set $part [blocks::subcircuit_text $path $part]
        if {[set $part] eq ""} {
            error "$path defines no subcircuit $part"
        }
    }
    if {![regexp -nocase {\mxcaz[0-9]+\s+in\s+gate\s} $ringamp]
        || ![regexp -nocase {\mxcst[0-9]+\s+first\s+gate2\s} $ringamp]} {
        error "the ring amplifier has no C_AZ from in to gate or no CST from first to gate2"
    }
    regsub -nocase {^(\s*\.subckt\s+)ringamp\M} $ringamp {\1ringamp_biased} ringamp
    regsub -nocase {\n(\s*\.ends)} $ringamp \
        "\nrbias_az in gate 1e9 noisy=0\nrbias_st first gate2 1e9 noisy=0\n\\1" ringamp
    regsub -nocase {^(\s*\.subckt\s+)residue\M} $residue {\1residue_biased} residue
    set count [regsub -all -nocase {\mringamp\s*\n} $residue "ringamp_biased\n" residue]
    if {$count != 2} {
        error "spice/residue.spice holds $count ring amplifiers, not 2"
    }
    return "$ringamp\n\n$residue\n"
}

# the model's block runs of this corner and seed; returns the decks in the order that
# modelrun::figures takes their logs. Every deck is written before any run starts, so a deck that
# cannot be written leaves no run behind.
proc blocks::run {work} {
    set decks {}
    foreach block {residue weights noise comparators} {
        set folder [file join $work $block]
        file mkdir $folder
        lappend decks [blocks::write_$block $folder]
    }
    decks::run_each $decks
    return $decks
}

# MIM units, each its own instance so that each draws its own mismatch
proc blocks::units {name node count} {
    set text ""
    for {set unit 1} {$unit <= $count} {incr unit} {
        append text "x${name}_$unit $node 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1\n"
    }
    return $text
}
