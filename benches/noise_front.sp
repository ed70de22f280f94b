column readout noise, front end: current noise at int at one trim code
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../benches/bolometer.spice
.options sparse

* The bench runs this deck once for the VB search and once for each trim code, with code, vb_found and
* the blind bolometers' resistance from the search given as parameters.
.param code=64
.param vb_found=1.5
.param rblind=6.25k
.param rprobe=1e12
.csparam code={code}
.csparam rprobe={rprobe}
.csparam rblind={rblind}
.csparam vdd={vdd}

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vref vref 0 1.5
vsel high 0 {vdd}

* TRIM WORD
* Sign and magnitude as the logic drives it: trim6 high from code 64 up, bits 0 to 5 and their complements.
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 trim6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vt0b trim0_b 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
vt1b trim1_b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vt2b trim2_b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vt3b trim3_b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vt4b trim4_b 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vt5b trim5_b 0 {vdd*(1-floor(code/32)+2*floor(code/64))}
vt6b trim6_b 0 {vdd*(1-floor(code/64)+2*floor(code/128))}

* VB AND THE BLIND BRANCH
vvb vb 0 dc {vb_found}
vblind blind blindr 0
xblind blindr 0 blind_bolometers

* BLIND BOLOMETER NOISE
* The bench's bolometers take their resistance from an expression in temper, and ngspice gives such a
* resistor no noise. rblind_noise, set to their resistance at the VB search's solution, carries their
* 4kT/R, and rblind_cancel, noiseless and negative, takes its conductance back out.
rblind_noise blindr 0 {rblind}
rblind_cancel blindr 0 {-rblind} noisy=0

* FRONT END
* Pixel 0 selected. The placement current goes straight into int.
xinj int col vb high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
xpix bolo0 0 pixel_bolometer
xarr spare_bolo bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 pixel_array
xskim vdd vdd 0 int vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b trim6_b skim
xbias vdd 0 spare_ib spare_ib spare_ib int vref bias
vspare spare_ib 0 1.0

* INT ANCHOR
* int sits at vref as the CTIA holds it. The source reaches int through 1e15 H, a short at DC and
* 6e15 Ohm at 1 Hz, so it takes the net DC current and neither loads nor adds noise in the band.
vhold hold 0 1.5
lhold int hold 1e15

* NOISE INPUT
* .noise refers the output at int to this current, so inoise is the current noise at int.
iac 0 int dc 0 ac 1

* PROBES
* Noisy 1 TOhm resistors: each probe's share of the output is the transimpedance of a current across
* its two nodes, which the post script needs for the fully-on switches and the Rs check. They move
* no DC level and add about 1e-10 of a switch's noise.
rprobe_summing int 0 {rprobe}
rprobe_rs vdd xskim.so {rprobe}
rprobe_pixel bolo0 col {rprobe}
rprobe_replica blind xskim.rcol {rprobe}
rprobe_source0 xskim.srcsum xskim.bit0 {rprobe}
rprobe_source1 xskim.srcsum xskim.bit1 {rprobe}
rprobe_source2 xskim.srcsum xskim.bit2 {rprobe}
rprobe_source3 xskim.srcsum xskim.bit3 {rprobe}
rprobe_source4 xskim.srcsum xskim.bit4 {rprobe}
rprobe_source5 xskim.srcsum xskim.bit5 {rprobe}
rprobe_sink0 xskim.snksum xskim.bit0 {rprobe}
rprobe_sink1 xskim.snksum xskim.bit1 {rprobe}
rprobe_sink2 xskim.snksum xskim.bit2 {rprobe}
rprobe_sink3 xskim.snksum xskim.bit3 {rprobe}
rprobe_sink4 xskim.snksum xskim.bit4 {rprobe}
rprobe_sink5 xskim.snksum xskim.bit5 {rprobe}
rprobe_sinkx xskim.snksum xskim.bx {rprobe}
rprobe_source_on xskim.dsum xskim.srcsum {rprobe}
rprobe_source_off xskim.dsum vdd {rprobe}
rprobe_sink_on xskim.dsink xskim.snksum {rprobe}
rprobe_sink_off xskim.nsd 0 {rprobe}

.include ../benches/vb_search.inc

.control

* NOISE
noise v(int) iac dec 20 1 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata noise_front.txt all

* OPERATING POINT
* ngspice keeps no node voltage of the noise run's operating point, so the levels come from the
* devices' own terminal voltages and currents. MN1's body is at ground.
let col_v = -@m.xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let int_v = col_v + @m.xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let ipix = @m.xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let pix_v = col_v - @m.xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5[vds]
let so_v = int_v + abs(@m.xskim.xmo.msky130_fd_pr__pfet_g5v0d10v5[vds])
let anchor_int_mv = (int_v - 1.5)*1e3
let pixel_current_ua = ipix*1e6
let rbolo_kohm = pix_v/ipix/1e3
let rsource_kohm = col_v/ipix/1e3
let rblind_kohm = rblind/1e3
let rs_kohm = (vdd - so_v)/abs(@m.xskim.xmo.msky130_fd_pr__pfet_g5v0d10v5[id])/1e3
let dac_source_na = abs(@m.xskim.xmmoa.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let dac_sink_na = abs(@m.xskim.xmnoa.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let rprobe_ohm = rprobe
print line anchor_int_mv col_v pixel_current_ua rbolo_kohm rsource_kohm rblind_kohm rs_kohm dac_source_na dac_sink_na rprobe_ohm > op.txt

* FULLY-ON SWITCHES
* Each line names a switch that the trim word or a select turns fully on at this code, its gds at the
* noise run's operating point and the probe across it. The pixel select and the sixteen replica selects are on at
* every code, and so is the extra unit's switch. Bit n steers to the source side when set and to the
* sink side when clear; the source side is on from code 64 up and the sink side below it, each with
* the other's hold-off switch on.
echo "xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_pixel" > switches.txt
echo "xskim.xmrs0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs0.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs1.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs1.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs2.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs2.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs3.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs3.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs4.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs4.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs5.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs5.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs6.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs6.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs7.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs7.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs8.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs8.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs9.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs9.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs10.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs10.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs11.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs11.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs12.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs12.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs13.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs13.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs14.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs14.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmrs15.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs15.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_replica" >> switches.txt
echo "xskim.xmkx.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmkx.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sinkx" >> switches.txt

let bit = floor(code/1) - 2*floor(code/2)
if bit = 1
  echo "xskim.xms0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms0.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source0" >> switches.txt
else
  echo "xskim.xmk0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk0.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink0" >> switches.txt
end
let bit = floor(code/2) - 2*floor(code/4)
if bit = 1
  echo "xskim.xms1.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms1.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source1" >> switches.txt
else
  echo "xskim.xmk1.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk1.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink1" >> switches.txt
end
let bit = floor(code/4) - 2*floor(code/8)
if bit = 1
  echo "xskim.xms2.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms2.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source2" >> switches.txt
else
  echo "xskim.xmk2.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk2.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink2" >> switches.txt
end
let bit = floor(code/8) - 2*floor(code/16)
if bit = 1
  echo "xskim.xms3.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms3.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source3" >> switches.txt
else
  echo "xskim.xmk3.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk3.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink3" >> switches.txt
end
let bit = floor(code/16) - 2*floor(code/32)
if bit = 1
  echo "xskim.xms4.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms4.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source4" >> switches.txt
else
  echo "xskim.xmk4.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk4.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink4" >> switches.txt
end
let bit = floor(code/32) - 2*floor(code/64)
if bit = 1
  echo "xskim.xms5.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xms5.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source5" >> switches.txt
else
  echo "xskim.xmk5.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk5.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink5" >> switches.txt
end
if code >= 64
  echo "xskim.xmsp.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmsp.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_source_on" >> switches.txt
  echo "xskim.xmcn.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmcn.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink_off" >> switches.txt
else
  echo "xskim.xmsn.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmsn.msky130_fd_pr__nfet_g5v0d10v5[gds] rprobe_sink_on" >> switches.txt
  echo "xskim.xmcp.msky130_fd_pr__pfet_g5v0d10v5 $&@m.xskim.xmcp.msky130_fd_pr__pfet_g5v0d10v5[gds] rprobe_source_off" >> switches.txt
end

.endc
.end
