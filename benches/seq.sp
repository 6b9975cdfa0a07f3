tm_seq step sequence, stdcell transistors
.include ../build/logic/tm_seq.spice

* SUPPLY
vsupply vddd 0 dc {vdd_lo}

* STIMULUS
* Steps rise at 60, 80, 100, 120, 140, 180, 200 and 250 ns, each high for 10 ns.
* tm_en falls at 160 ns and rises again at 230 ns, both while tm_step is low.
vrst rst_n_src 0 pwl(0 0 20n 0 21n {vdd_lo} 280n {vdd_lo})
ven tm_en_src 0 pwl(0 0 40n 0 41n {vdd_lo} 160n {vdd_lo} 161n 0 230n 0 231n {vdd_lo} 280n {vdd_lo})
vstep tm_step_src 0 pwl(0 0
+ 60n 0 61n {vdd_lo} 70n {vdd_lo} 71n 0
+ 80n 0 81n {vdd_lo} 90n {vdd_lo} 91n 0
+ 100n 0 101n {vdd_lo} 110n {vdd_lo} 111n 0
+ 120n 0 121n {vdd_lo} 130n {vdd_lo} 131n 0
+ 140n 0 141n {vdd_lo} 150n {vdd_lo} 151n 0
+ 180n 0 181n {vdd_lo} 190n {vdd_lo} 191n 0
+ 200n 0 201n {vdd_lo} 210n {vdd_lo} 211n 0
+ 250n 0 251n {vdd_lo} 260n {vdd_lo} 261n 0
+ 280n 0)
rrst rst_n_src rst_n 1k
ren tm_en_src tm_en 1k
rstep tm_step_src tm_step 1k

* SEQUENCER
xseq tm_en tm_step rst_n sel0 sel1 sel2 sel3 vddd 0 tm_seq

* OUTPUT LOAD
cload0 sel0 0 10f
cload1 sel1 0 10f
cload2 sel2 0 10f
cload3 sel3 0 10f

.control
set num_threads=1
save v(vddd) v(sel0) v(sel1) v(sel2) v(sel3) vsupply#branch
tran 50p 280n

* SUPPLY CURRENT
let idd_avg_ua = -1
let idd_idle_na = -1
let supply = -1
* Raw meas lines go to /dev/null so that only the derived figures are printed.
meas tran idd_avg_ua avg vsupply#branch from=0 to=280n > /dev/null
meas tran idd_idle_na avg vsupply#branch from=270n to=280n > /dev/null
meas tran supply find v(vddd) at=10n > /dev/null
let failed = 0
if idd_avg_ua = -1
  let failed = failed + 1
end
if idd_idle_na = -1
  let failed = failed + 1
end
if supply <= 0
  let failed = failed + 1
end
let threshold = supply / 2

* CHECK POINTS
* Reset, five steps, tm_en low, two steps while disabled, one step after re-enable.
compose expected values 0 1 2 4 8 1 0 0 0 1
let errors = 0
let point = 0
foreach time 30n 75n 95n 115n 135n 155n 165n 195n 215n 265n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3
    let level = -1
    meas tran level find v(sel$bit) at=$time > /dev/null
    if level = -1
      let failed = failed + 1
      let code = -100
    end
    if level > threshold
      let code = code + weight
    end
    let weight = 2 * weight
  end
  if code < 0
    let code = -1
  end
  if code <> expected[point]
    let errors = errors + 1
  end
  let point = point + 1
  echo "seq_code_$&point = $&code"
end

let idd_avg_ua = -1e6 * idd_avg_ua
let idd_idle_na = -1e9 * idd_idle_na
echo "seq_errors = $&errors"
echo "meas_failures = $&failed"
echo "idd_avg_ua = $&idd_avg_ua"
echo "idd_idle_na = $&idd_idle_na"
.endc
.end
