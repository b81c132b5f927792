# INPUT CHECKS
proc fit_positive_number {name value} {
  if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} positive] || !$positive} {
    error "$name: '$value' is not a positive number"
  }
}

proc fit_finite_number {name value} {
  if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
    error "$name: '$value' is not a finite number"
  }
}

# SINGLE-TONE CUBIC
# The fundamental of a1*x + a3*x^3 at amplitude A is a1*A + (3/4)*a3*A^3.
# Inputs are scaled by their largest value first, to keep the normal
# equations well conditioned over amplitudes from microvolts to volts.
proc fit_cubic {inputs outputs} {
  if {[llength $inputs] != [llength $outputs]} {
    error "fit_cubic: [llength $inputs] input amplitudes against [llength $outputs] outputs"
  }
  if {[llength $inputs] < 2} {
    error "fit_cubic: [llength $inputs] points, at least two are needed"
  }
  foreach input $inputs output $outputs {
    fit_positive_number "fit_cubic input" $input
    fit_positive_number "fit_cubic output" $output
  }

  set scale 0.0
  foreach input $inputs {
    set scale [expr {max($scale, double($input))}]
  }

  set s2 0.0
  set s4 0.0
  set s6 0.0
  set sy1 0.0
  set sy3 0.0
  foreach input $inputs output $outputs {
    set x [expr {$input / $scale}]
    set s2 [expr {$s2 + $x ** 2}]
    set s4 [expr {$s4 + $x ** 4}]
    set s6 [expr {$s6 + $x ** 6}]
    set sy1 [expr {$sy1 + $x * $output}]
    set sy3 [expr {$sy3 + $x ** 3 * $output}]
  }

  # Equal amplitudes make x and x^3 proportional, and the system singular.
  set determinant [expr {$s2 * $s6 - $s4 ** 2}]
  if {$determinant <= 1e-12 * $s2 * $s6} {
    error "fit_cubic: singular system, the input amplitudes do not differ enough"
  }
  set linear [expr {($sy1 * $s6 - $sy3 * $s4) / $determinant}]
  set cubic [expr {($s2 * $sy3 - $s4 * $sy1) / $determinant}]

  set a1 [expr {$linear / $scale}]
  set a3 [expr {4.0 / 3.0 * $cubic / $scale ** 3}]
  return [list $a1 $a3]
}

# COMPRESSION
# Gain of the highest step against the lowest, in dB, positive when the block
# compresses and negative when it expands.
proc compression_db {inputs outputs} {
  if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 2} {
    error "compression_db: expected two or more steps, got '$inputs' against '$outputs'"
  }
  foreach input $inputs output $outputs {
    fit_positive_number "compression_db input" $input
    fit_positive_number "compression_db output" $output
  }
  set lowest [lsearch -exact -real $inputs [tcl::mathfunc::min {*}$inputs]]
  set highest [lsearch -exact -real $inputs [tcl::mathfunc::max {*}$inputs]]
  set low_gain [expr {double([lindex $outputs $lowest]) / [lindex $inputs $lowest]}]
  set high_gain [expr {double([lindex $outputs $highest]) / [lindex $inputs $highest]}]
  return [expr {20.0 * log10($low_gain / $high_gain)}]
}

# The cubic's gain a1 + (3/4)*a3*A^2 falls by the given number of dB at
# A^2 = 4/3 * a1/(-a3) * (1 - 10^(-dB/20)).
proc compression_amplitude {a1 a3 compression_db} {
  fit_positive_number "compression_amplitude a1" $a1
  fit_finite_number "compression_amplitude a3" $a3
  fit_positive_number "compression_amplitude dB" $compression_db
  if {$a3 >= 0} {
    error "compression_amplitude: a3 is $a3, so the cubic never compresses"
  }
  return [expr {sqrt(4.0 / 3.0 * $a1 / -$a3 * (1.0 - 10.0 ** (-$compression_db / 20.0)))}]
}

# TOP STEP
# A block's top step goes where the cubic through its lower steps has lost
# 0.5 dB, so that its fit stops short of the higher-order terms, and never
# above the ceiling. The sources are the bench's step amplitudes (EMF or half
# EMF), taken in proportion to the block's input as at the highest lower step.
# A block that does not compress over the lower steps is stepped to the ceiling.
proc top_step {sources inputs outputs ceiling {compression_db 0.5}} {
  if {[llength $sources] != [llength $inputs]} {
    error "top_step: [llength $sources] source amplitudes against [llength $inputs] inputs"
  }
  foreach source $sources {
    fit_positive_number "top_step source" $source
  }
  fit_positive_number "top_step ceiling" $ceiling
  lassign [fit_cubic $inputs $outputs] a1 a3

  set highest [lsearch -exact -real $inputs [tcl::mathfunc::max {*}$inputs]]
  set source_per_input [expr {double([lindex $sources $highest]) / [lindex $inputs $highest]}]
  if {$ceiling <= [lindex $sources $highest]} {
    error "top_step: the ceiling $ceiling is not above the highest lower step"
  }

  if {$a3 >= 0} {
    return $ceiling
  }
  set top [expr {$source_per_input * [compression_amplitude $a1 $a3 $compression_db]}]
  if {$top <= [lindex $sources $highest]} {
    error "top_step: the lower steps already pass $compression_db dB of compression"
  }
  return [expr {min($top, double($ceiling))}]
}

# INTERCEPT POINTS
proc iip3_amplitude {a1 a3} {
  fit_finite_number "iip3_amplitude a1" $a1
  fit_finite_number "iip3_amplitude a3" $a3
  if {$a3 == 0} {
    error "iip3_amplitude: a3 is 0, so there is no intercept"
  }
  return [expr {sqrt(4.0 / 3.0 * abs(double($a1) / $a3))}]
}

# Each stage's third-order term is referred to the chain's input by the gain
# ahead of it, and the terms add in amplitude. That holds for compressive
# stages in phase, and overstates the distortion when one stage expands.
proc cascade_iip3_amplitude {coefficients} {
  if {[llength $coefficients] < 2 || [llength $coefficients] % 2 != 0} {
    error "cascade_iip3_amplitude: expected pairs of a1 a3, got '$coefficients'"
  }
  set gain 1.0
  set inverse_square 0.0
  foreach {a1 a3} $coefficients {
    fit_finite_number "cascade_iip3_amplitude a1" $a1
    fit_finite_number "cascade_iip3_amplitude a3" $a3
    if {$a1 == 0} {
      error "cascade_iip3_amplitude: a stage has a1 = 0"
    }
    if {$a3 != 0} {
      set inverse_square [expr {$inverse_square + $gain ** 2 / [iip3_amplitude $a1 $a3] ** 2}]
    }
    set gain [expr {$gain * $a1}]
  }
  if {$inverse_square == 0} {
    error "cascade_iip3_amplitude: every a3 is 0, so there is no intercept"
  }
  return [expr {1.0 / sqrt($inverse_square)}]
}

# POWER AND AMPLITUDE
# Available power of a 50 ohm source whose half-EMF is the amplitude.
proc amplitude_dbm {amplitude} {
  fit_positive_number "amplitude_dbm" $amplitude
  return [expr {10.0 * log10($amplitude ** 2 / (2.0 * 50.0) / 1e-3)}]
}

proc dbm_amplitude {dbm} {
  fit_finite_number "dbm_amplitude" $dbm
  return [expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}
