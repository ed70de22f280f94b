ctia headroom, Vds - Vdsat of every OTA device in reset and with the output at 0.4, 1.5 and 2.9 V
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice
.include ../benches/bolometer.spice

.include ../benches/ctia_rig.inc

* KLU solves each operating point in about 60% of Sparse's time; the deck runs no .noise.
.options klu
.control

* DEVICES
* The triode stack that biases the PMOS cascodes and the two switches are left out. These lists are the
* schematic's; scripts/ctia_headroom.py rebuilds them from the netlist it runs on. An extracted
* transistor may have drain and source swapped, so both margins take magnitudes.
set nmos = ( xm3 xm4 xm5 xm6 xmb1 xmb4 xmb6 xmrs xmrc xmal1 xmal2 )
set pmos = ( xm0 xm1 xm2 xm7 xm8 xm9 xm10 xmb5 xmbc xmat xma1 xma2 )

save v(vdd) v(int) v(ctia_out) i(vmn) i(vsk) i(vpl)
foreach d $nmos
  save @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
foreach d $pmos
  save @m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end

* RESET
op
let vsup = v(vdd)
set vsup = $&vsup
let null = i(vmn) - i(vsk) - i(vpl)
set nullv = "$&null"
alter inull dc = $nullv
op
let state_margin = 10
foreach d $nmos
  let m = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if m < state_margin
    let state_margin = m
    set state_device = $d
  end
end
foreach d $pmos
  let m = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if m < state_margin
    let state_margin = m
    set state_device = $d
  end
end
echo "margin_reset_v = $&state_margin"
echo "least margin in reset: $state_device"
set margin_reset = "$&state_margin"

* INTEGRATION
alter vrst dc = 0
alter vrstb dc = $vsup
alter vsamp dc = $vsup
alter vsampb dc = 0

* HEADROOM WHILE INTEGRATING
* inull moves the output through the 10 GOhm path with int held at the OTA's input. One sweep from
* below 0.4 V to above vdd - 0.6 V solves its operating point once and steps from point to point, and
* each device's margin is read between the two points around each output level. Other paths at int
* make the output move 14 to 20 mV a 2.5 pA step, not 25 mV, so the sweep's end is set 1 V above vdd
* at 10 GOhm. A level outside the sweep, or an output that does not rise up to it, stops the bench.
let vreach = $vsup - 0.6
set vreach = "$&vreach"
let sweep_start = $nullv + 1.5/10e9
let sweep_stop = $nullv - ($vsup + 1 - 1.5)/10e9
dc inull $&sweep_start $&sweep_stop -2.5e-12
let vout = v(ctia_out)
let points = length(vout)
let last = points - 1
let before_last = points - 2
* Only the part of the sweep below vdd - 0.6 V must rise; above it the output may level off.
let rise = vout[1,$&last] - vout[0,$&before_last]
let above_reach = vout[0,$&before_last] ge $vreach
if vecmin(rise + above_reach) <= 0
  echo "headroom: the output does not rise along the sweep"
  quit 1
end
let point = vector(points)
foreach target 1.5 0.4 2.9 $vreach
  if vout[0] >= $target or vout[last] <= $target
    echo "headroom: the sweep does not reach $target V"
    quit 1
  end
  meas dc at_point find point when vout=$target
  let below = floor(at_point)
  let above = below + 1
  let part = at_point - below
  let state_margin = 10
  foreach d $nmos
    let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    if length(mg) < points
      echo "headroom: no saved margin for $d"
      quit 1
    end
    let m = mg[below] + part*(mg[above] - mg[below])
    if m < state_margin
      let state_margin = m
      set state_device = $d
    end
  end
  foreach d $pmos
    let mg = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    if length(mg) < points
      echo "headroom: no saved margin for $d"
      quit 1
    end
    let m = mg[below] + part*(mg[above] - mg[below])
    if m < state_margin
      let state_margin = m
      set state_device = $d
    end
  end
  let vo = vout[below] + part*(vout[above] - vout[below])
  echo "least margin with the output at $&vo V: $state_device"
  if $target = 1.5
    set margin_mid = "$&state_margin"
  end
  if $target = 0.4
    set margin_low = "$&state_margin"
  end
  if $target = 2.9
    set margin_high = "$&state_margin"
  end
  set margin_reach = "$&state_margin"
end
let margin = $margin_reset
foreach value $margin_mid $margin_low $margin_high
  if $value < margin
    let margin = $value
  end
end
echo "margin_mid_v = $margin_mid"
echo "margin_low_v = $margin_low"
echo "margin_high_v = $margin_high"
echo "margin_v = $&margin"
echo "margin_reach_v = $margin_reach"
.endc
.end
