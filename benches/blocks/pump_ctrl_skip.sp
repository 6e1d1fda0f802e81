pump_ctrl skip flops through a want edge between clock edges
*-----------------------------------------------------------------------
* pump_ctrl_skip.sp
* Skip flops held while want moves
*-----------------------------------------------------------------------

* ------------------------------------------------------------ simulator
* The storage nodes of the kit's flops carry no wiring or junction
* capacitance, so a step of 0.1 ns or more can flip a held flop in the
* solver alone (design note 4.8). This bench is the reference for the
* skip flops, with trtol 1 and a largest step of 0.01 ns.
.option klu trtol=1

* ------------------------------------------------------------ supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------ stimulus
* Rising clock edges at 20.5 ns + k x 50 ns. want rises before the first
* edge and falls at 120.5 ns + toff with a 10-90 % time of trate, then
* rises again 60 ns later. With toff 10 ns it falls while the clock is
* high and fall_phase is low. With toff 35 and 45 ns both flops are high
* from the falling edge at 145.5 ns, and want falls while the clock is low,
* the state of the events in the regulation bench. The tanh edges set no
* breakpoints.
.param toff=10n trate=1n
.param tau={trate/2.197}
.param tfall={120.5n+toff} trise={180.5n+toff}
vclk   clk_src  0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
ven    en_src   0 pwl(0 0 5n 0 6n {vdd})
vdis   dis_src  0 0
bwant  want_src 0 v = {vdd}*(0.5*(1+tanh((time-8n)/0.2n))
+                     - 0.5*(1+tanh((time-{tfall})/{tau}))
+                     + 0.5*(1+tanh((time-{trise})/{tau})))
rclk   clk_src  clk  500
ren    en_src   en   1k
rdis   dis_src  dis  1k
rwant  want_src want 200

* ------------------------------------------------------------ device under test
xdut clk dis en park pclk ready run vdd 0 want pump_ctrl

* ------------------------------------------------------------ loads
* Gate loads of clock_gen, discharge and the comparator, and the want wire
cwant  want  0 10f
cpclk  pclk  0 20f
cpark  park  0 30f
cready ready 0 10f

.save v(xdut.rise_phase) v(xdut.fall_phase) v(pclk)
.tran 5n 300n 0 0.01n

* ------------------------------------------------------------ sweep
* Each window runs from 3 ns after a flop's own clock edge to 0.2 ns
* before its next one. skip_hold_v, printed for each case, is the largest
* swing of either flop output inside any window, and stays under 0.1 V
* when no flop moves between its edges.
.control
foreach rate 0.3n 10n
  foreach off 10n 35n 45n
    alterparam trate = $rate
    alterparam toff = $off
    reset
    run
    meas tran r1max max v(xdut.rise_phase) from=123.5n to=170.3n
    meas tran r1min min v(xdut.rise_phase) from=123.5n to=170.3n
    meas tran r2max max v(xdut.rise_phase) from=173.5n to=220.3n
    meas tran r2min min v(xdut.rise_phase) from=173.5n to=220.3n
    meas tran r3max max v(xdut.rise_phase) from=223.5n to=270.3n
    meas tran r3min min v(xdut.rise_phase) from=223.5n to=270.3n
    meas tran f1max max v(xdut.fall_phase) from=98.5n to=145.3n
    meas tran f1min min v(xdut.fall_phase) from=98.5n to=145.3n
    meas tran f2max max v(xdut.fall_phase) from=148.5n to=195.3n
    meas tran f2min min v(xdut.fall_phase) from=148.5n to=195.3n
    meas tran f3max max v(xdut.fall_phase) from=198.5n to=245.3n
    meas tran f3min min v(xdut.fall_phase) from=198.5n to=245.3n
    let swing = r1max - r1min
    let swing = max(swing, r2max - r2min)
    let swing = max(swing, r3max - r3min)
    let swing = max(swing, f1max - f1min)
    let swing = max(swing, f2max - f2min)
    let swing = max(swing, f3max - f3min)
    echo "trate $rate, toff $off"
    echo "skip_hold_v = $&swing"
    destroy all
  end
end
.endc

.end
