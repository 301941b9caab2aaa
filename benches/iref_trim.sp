* dsm_iref balance at the trim code from 27 C

* trim rule of the sizer
.include "$ROOT/build/dsm_iref/trim.txt"

.param iref=300n vcm=1.1 vdd_typical=3.3 temp_typical=27
.csparam reference={iref} supply={vdd} supply_typical={vdd_typical} temp_typical={temp_typical}
.csparam trim_step={trim_step_pct} trim_nominal={trim_nominal}

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {iref}

Xdut vdd vss iref x vcm sup sdn trim0 trim1 trim2 trim3 dsm_iref

* virtual ground and common mode
Vx x vss {vcm}
Vvcm vcm vss {vcm}

* both sources steered into vcm, whose source then carries I_REF+ less I_REF-
Vsup sup vss 0
Vsdn sdn vss 0

* trim pins, driven from the control script
Vtrim0 trim0 vss 0
Vtrim1 trim1 vss 0
Vtrim2 trim2 vss 0
Vtrim3 trim3 vss 0

.control
set num_threads=1

* start from failing values
* The vectors are made in the constant plot, so that they outlive the plots
* of the analyses. A failed op leaves no plot or an empty one, and an older
* plot would still hold i(vvcm). A reading therefore counts only when its
* plot holds i(vvcm), and every plot is destroyed once it is read.
let solved = 0
let difference = vector(3)*0
let step = 0
let nominal = -1
let code = -1
let rule_valid = 0

* read the trim rule
let step = trim_step
let nominal = trim_nominal
if step > 0
  if nominal >= 0
    if nominal <= 15
      if nominal eq floor(nominal)
        let rule_valid = 1
      end
    end
  end
end
if rule_valid
  echo "trim rule: step $&step %, nominal code $&nominal"
else
  echo "figures not printed: trim.txt gives no positive step or no whole nominal code from 0 to 15"
end

* keep the corner's temperature
set corner_temp = $temp

* measure the difference of the sources in three phases
* Phase 0 is the nominal code at the corner, phase 1 the nominal code at
* 27 C and the typical supply, and phase 2 the applied code at the corner.
* The kit's mismatch is drawn once when the deck is read, so every phase
* sees the same sample.
let phase = 0
let code = nominal
if rule_valid
  repeat 3
    let level = supply
    if phase eq 1
      option temp=$&temp_typical
      let level = supply_typical
    end
    if phase eq 2
      option temp=$corner_temp
    end

    * apply the supply and the code
    alter vdd dc = level
    alter vtrim0 dc = level*(code - 2*floor(code/2))
    alter vtrim1 dc = level*(floor(code/2) - 2*floor(code/4))
    alter vtrim2 dc = level*(floor(code/4) - 2*floor(code/8))
    alter vtrim3 dc = level*(floor(code/8) - 2*floor(code/16))

    * read I_REF+ less I_REF- from vcm
    op
    let difference[phase] = i(vvcm)
    let solved = solved + length(i(vvcm))
    destroy all

    * stop at the first failed phase
    if solved < phase + 1
      break
    end
    let difference_na = difference[phase]*1e9
    echo "phase $&phase at $temp C, $&level V, code $&code: I_REF+ less I_REF- $&difference_na nA"

    * turn the error at 27 C into a code
    * The rule rounds half away from zero, as Tcl's round() does.
    if phase eq 1
      let error_typical = difference[1]/reference*100
      let steps = error_typical/step
      let rounded = floor(abs(steps) + 0.5)
      if steps < 0
        let rounded = -rounded
      end
      let code = nominal + rounded
      if code < 0
        let code = 0
      end
      if code > 15
        let code = 15
      end
      echo "error at $&temp_typical C: $&error_typical %, $&steps steps, code $&code"
    end
    let phase = phase + 1
  end
end

* check the run
let decided = 0
if solved eq 3
  if code >= 0
    if code <= 15
      if code eq floor(code)
        let decided = 1
      end
    end
  end
  if decided eq 0
    echo "figures not printed: the code $&code lies outside 0 to 15"
  end
else
  if rule_valid
    echo "figures not printed: $&solved of 3 operating points were solved"
  end
end

* print the figures of a decided run
if decided
  let untrimmed = difference[0]/reference*100
  let balance = abs(difference[2])/reference*100
  echo "balance_pct = $&balance"
  echo "untrimmed_pct = $&untrimmed"
  echo "code = $&code"
end
.endc

.end
