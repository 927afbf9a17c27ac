# Sizes of the hd flavour and one lvt size, each with sweeps drawn from the
# alpha-power law of its first-pass fit, so that every first-pass residual
# is zero. The laws and sizes are chosen for these tests. The sweeps run
# from 0 to VDD in 0.1 V steps, Id(Vgs) at 0.05 V and VDD, five Id(Vds)
# curves from VDD/2 to VDD, charges rising 1 fC a volt and the gate's
# charge during the drain ramp falling 0.25 fC a volt, signs by polarity.

namespace eval tune_sizes {
    variable laws {
        nfet_01v8/w0.42/l0.15 {device nfet_01v8 polarity n w 0.42 l 0.15 vdd 1.8
            vth0 0.43 b 5.8e-5 alpha 1.28 kv 0.8 lambda 0.05}
        nfet_01v8/w0.65/l0.15 {device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8
            vth0 0.45 b 5.5e-5 alpha 1.3 kv 0.8 lambda 0.06}
        pfet_01v8_hvt/w0.79/l0.15 {device pfet_01v8_hvt polarity p w 0.79 l 0.15 vdd 1.8
            vth0 0.64 b 2.1e-5 alpha 1.45 kv 1.0 lambda 0.1}
        pfet_01v8_hvt/w1/l0.15 {device pfet_01v8_hvt polarity p w 1.0 l 0.15 vdd 1.8
            vth0 0.62 b 2.0e-5 alpha 1.5 kv 1.1 lambda 0.1}
        nfet_01v8_lvt/w0.65/l0.15 {device nfet_01v8_lvt polarity n w 0.65 l 0.15 vdd 1.8
            vth0 0.35 b 6.0e-5 alpha 1.25 kv 0.7 lambda 0.08}
    }
}

proc tune_sizes::sweep {law} {
    dict with law {}
    set sign [expr {$polarity eq "n" ? 1.0 : -1.0}]
    set steps {}
    for {set i 0} {$i < 18} {incr i} {
        lappend steps [expr {$i * $vdd / 18.0}]
    }
    lappend steps $vdd
    set signed [lmap v $steps {expr {$sign * $v}}]
    set data [dict create device $device polarity $polarity w $w l $l vdd $vdd]
    foreach name {idvg_lin idvg_sat} drain [list 0.05 $vdd] {
        set id [lmap gate $steps {expr {$sign * [fit::current $law $w $l $gate $drain]}}]
        dict set data $name [dict create vds [expr {$sign * $drain}] vgs $signed id $id]
    }
    set curves {}
    foreach share {0.5 0.625 0.75 0.875 1.0} {
        set gate [expr {$share * $vdd}]
        set id [lmap drain $steps {expr {$sign * [fit::current $law $w $l $gate $drain]}}]
        lappend curves [dict create vgs [expr {$sign * $gate}] vds $signed id $id]
    }
    dict set data idvd $curves
    set charges [lmap v $signed {expr {1e-15 * $v}}]
    dict set data gate_charge [dict create vgs $signed q $charges]
    dict set data drain_charge [dict create vds $signed q $charges]
    dict set data gate_drain_charge [dict create vds $signed q [lmap v $signed {expr {-0.25e-15 * $v}}]]
    return $data
}

# Every size as device::fits gives it, a dict of {data fit} by device key
proc tune_sizes::sizes {} {
    variable laws
    set sizes [dict create]
    dict for {key law} $laws {
        set fit [dict merge $law [dict create selection_vth [dict get $law vth0] \
            cg 1.0 cgd 0.25 cj 0.75 deck_key sweep-$key ngspice ngspice-sweep iterations 300 stopped tolerance]]
        set data [tune_sizes::sweep $law]
        dict set fit residuals [fit::residuals $data $fit]
        dict set sizes $key [list $data $fit]
    }
    return $sizes
}
