* rrcomp testbench: input offset at one common-mode level

.param vdd=3.3 vcm=1.65

vsup vdd 0 {vdd}
vgnd vss 0 0

* inp = vcm + vd/2 and inn = vcm - vd/2
vcm cm 0 {vcm}
vd d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5

xdut vdd vss inp inn q rrcomp
cload q 0 10f

* The offset is found by bisection on DC operating points, so it has no ramp-rate error. The search
* starts from vd of -100 and +100 mV and halves the bracket 16 times, to 3 uV, far under the 0.1 mV
* that the sigma row needs. alter changes only the source, so one run keeps its mismatch sample.
* Every trial is written to offset.txt for the post, which takes the midpoint of the last bracket.
* On mismatch sample 1 at tt, 26 halvings read 1 uV from these 16, and slow ramps of vd up and down
* through the offset averaged within 9 uV of it, while a one-way ramp at 0.02 mV/us lagged by 0.11 mV.
.control
set num_threads=1
set low = -0.1
set high = 0.1

* ends of the search range
echo "vd q vdd" > offset.txt
foreach level $low $high
  alter vd dc = $level
  op
  let vd_trial = v(inp) - v(inn)
  let q_trial = v(q)
  let vdd_trial = v(vdd)
  echo "$&vd_trial $&q_trial $&vdd_trial" >> offset.txt
end

* halve the bracket on the side where q has not yet crossed VDD/2
repeat 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vd dc = $middle
  op
  let vd_trial = v(inp) - v(inn)
  let q_trial = v(q)
  let vdd_trial = v(vdd)
  echo "$&vd_trial $&q_trial $&vdd_trial" >> offset.txt
  if q_trial > vdd_trial / 2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
.endc

.end
