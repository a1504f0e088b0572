Unit load stage: gate voltage at which one load PMOS carries each unit current of the grid

* The load's drain sits one swing below VDD, where the ON branch of a cell holds it
.param w_load=1u l_load=0.26u ng_load=1 swing=0.3
vsupply vdd 0 {vdd}
vdrain drain 0 {vdd-swing}
vgate gate 0 0
xload drain gate vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}

.control
* GATE SWEEP
* The sweep runs past the highest VDD of any corner, where the load is off
dc vgate 0 1.4 2m
let i_load = abs(i(vdrain))

* GRID CURRENTS
* k runs over 0.5 uA x 2^(k/4); the current at 0 V is the most the load can carry
set suffix = _defined
let k = 0
while k < 37
  let target = 0.5e-6 * 2^(k/4)
  if i_load[0] < target
    echo vrfp_$&k$suffix = 0
  else
    meas dc vrfp_found when i_load=$&target fall=1
    echo vrfp_$&k = $&vrfp_found
  end
  let k = k + 1
end
.endc
.end
