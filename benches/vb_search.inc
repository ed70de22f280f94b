* VB SEARCH
* The tester's rule: VB gives 10 uA a pixel (160 uA in the sixteen blind bolometers) but never more than
* 1.0 V across them. The deck provides vvb (vb) and vblind (ammeter into the blind bolometers at node blindr).
* A crossing missing from the bracket, or one on its edge, stops the bench with exit code 1.
* An event-driven instance makes ngspice's dc sweep step from point to point; without one, every point
* of a deck with the CTIA or bias cells restarts with gmin stepping, for minutes a search.
avb_search_idle [vb_search_idle] [vb_search_idle_d] vb_search_idle_bridge
rvb_search_idle vb_search_idle 0 1k
.model vb_search_idle_bridge adc_bridge in_low=0.5 in_high=1.0

* VB follows process and temperature, and the supply by well under 1 mV. Over the corners and the
* crossings it lands between 1.227 V (ff, 85 C, where 160 uA sets it) and 2.178 V (ss, -20 C, where
* 1.0 V across the blind bolometers sets it), which leaves the edge checks at 1.12 and 2.28 V 0.1 V clear.
.control
dc vvb 1.1 2.3 0.01
let iblind = i(vblind)
let vblind_v = v(blindr)
let last = length(iblind) - 1
if iblind[0] >= 160u or vblind_v[0] >= 1.0
  echo "vb search: already past the target at the bottom of the bracket"
  quit 1
end
let has_current = iblind[last] >= 160u
let has_voltage = vblind_v[last] >= 1.0
if has_current = 0 and has_voltage = 0
  echo "vb search: no crossing in the bracket"
  quit 1
end
let vb_solution = 99
if has_current
  meas dc vb_at_current when i(vblind)=160u
  let vb_solution = vb_at_current
end
if has_voltage
  meas dc vb_at_voltage when v(blindr)=1.0
  if vb_at_voltage < vb_solution
    let vb_solution = vb_at_voltage
  end
end
if vb_solution <= 1.12 or vb_solution >= 2.28
  echo "vb search: ended on the edge of its bracket"
  quit 1
end
meas dc blind_current find i(vblind) at=$&vb_solution
meas dc blind_voltage find v(blindr) at=$&vb_solution
let blind_current_ua = blind_current * 1e6
set vb_found = "$&vb_solution"
echo "vb_v = $vb_found"
echo "blind_current_ua = $&blind_current_ua"
echo "blind_voltage_v = $&blind_voltage"
alter vvb dc = $vb_found
.endc
