Whittlestep coarse cell switching at tank swing

vdd vdd 0 {vdd}

* Tank at 1.4 Vpp differential and 5.8 GHz about a 0.55 V common mode,
* through 50 Ohm per side
vtp tank_sourcep 0 dc 0.55 sin(0.55 0.35 5.8g 0 0 0)
vtn tank_sourcen 0 dc 0.55 sin(0.55 0.35 5.8g 0 0 180)
rtp tank_sourcep tankp 50
rtn tank_sourcen tankn 50

* Cell on from 5 ns and off again from 20 ns, through the bank's bit driver
.include ../spice/coarse_bank.spice
vcoarse coarse_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0)
rcoarse coarse_source coarse 50
xdriver coarse sel pullup vdd 0 coarse_driver width=0.3
xcell tankp tankn sel pullup vdd 0 coarse_cell

.option method=gear reltol=1e-4
.tran 1p 35n 0 2p

.control
set num_threads=1
save i(vtp) v(tankp) v(sel)
run

* Capacitance and parallel resistance seen from tankp, one period at a time
let w = 2*pi*5.8e9
let period = 1/5.8e9
let icos = -i(vtp) * cos(w*time)
let isin = -i(vtp) * sin(w*time)
let count = 0
let start = 2*period
let edges = vector(250)
let cap = vector(250)
let conductance = vector(250)
while start + period < 35n
  let stop = start + period
  meas tran qc integ icos from=$&start to=$&stop
  meas tran qs integ isin from=$&start to=$&stop
  let cap[count] = 2 * qc / (0.35 * w * period)
  let conductance[count] = 2 * qs / (0.35 * period)
  let edges[count] = start
  let count = count + 1
  let start = start + period
end

* Settled values from the last 2 ns before each edge
let k_off1 = floor((5n - 2*period) / period) - 1
let k_on = floor((20n - 2*period) / period) - 1
let k_off2 = count - 1
let cap_off = cap[k_off1]
let cap_on = cap[k_on]
let cap_off_end = cap[k_off2]

* Time from each edge to the last period outside 10% of the step
let step = cap_on - cap_off
let on_ns = 0
let off_ns = 0
let k = 0
while k < count
  if edges[k] > 5n
    if edges[k] + period < 20n
      if abs(cap[k] - cap_on) > 0.1 * abs(step)
        let on_ns = (edges[k] + period - 5n) * 1e9
      end
    end
  end
  if edges[k] > 20n - period
    if abs(cap[k] - cap_off_end) > 0.1 * abs(step)
      let off_ns = (edges[k] + period - 20n) * 1e9
    end
  end
  let k = k + 1
end

let coarse_cell_on_ff = cap_on * 1e15
let coarse_cell_off_ff = cap_off * 1e15
let coarse_cell_on_kohm = 1e-3 / conductance[k_on]
let coarse_cell_off_kohm = 1e-3 / conductance[k_off1]
let coarse_on_ns = on_ns
let coarse_off_ns = off_ns
echo "coarse_cell_on_ff = $&coarse_cell_on_ff"
echo "coarse_cell_off_ff = $&coarse_cell_off_ff"
echo "coarse_cell_on_kohm = $&coarse_cell_on_kohm"
echo "coarse_cell_off_kohm = $&coarse_cell_off_kohm"
echo "coarse_on_ns = $&coarse_on_ns"
echo "coarse_off_ns = $&coarse_off_ns"
.endc
.end
