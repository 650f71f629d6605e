* Stepped-table oscillator for the calibration's tests. CLK starts low and
* runs at the frequency that @frequencies@ gives the CTRIM code, as pairs of
* code and Hz, times exp((T - 27) (@slope@ + @step@ TCTRIM) + @bow@ (T - 27)^2),
* and drifts by @wander@ of itself every 37 us.
.subckt gt_rosc vdd vss clk c7 c6 c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0

* FREQUENCY AND PHASE
* The phase node holds a tenth of the cycles, integrated from the frequency
* once the supply is up and the transient has begun, so that it stays inside
* the supply during the calibration's start state. The codes and the
* frequency are expressions, not nodes, for the same reason. The resistor
* only gives the phase node a DC path for the operating point, where no
* current may flow into it.
bphase vss phase i = 0.1 * pwl(128 * u(v(c7) - v(vdd) / 2) + 64 * u(v(c6) - v(vdd) / 2)
+ + 32 * u(v(c5) - v(vdd) / 2) + 16 * u(v(c4) - v(vdd) / 2) + 8 * u(v(c3) - v(vdd) / 2)
+ + 4 * u(v(c2) - v(vdd) / 2) + 2 * u(v(c1) - v(vdd) / 2) + u(v(c0) - v(vdd) / 2), @frequencies@)
+ * exp((temper - 27) * (@slope@ + @step@ * (32 * u(v(t5) - v(vdd) / 2) + 16 * u(v(t4) - v(vdd) / 2)
+ + 8 * u(v(t3) - v(vdd) / 2) + 4 * u(v(t2) - v(vdd) / 2) + 2 * u(v(t1) - v(vdd) / 2) + u(v(t0) - v(vdd) / 2)))
+ + (@bow@) * (temper - 27) * (temper - 27))
+ * (1 + (@wander@) * time / 37e-6) * u(v(vdd) - 1) * u(time - 1e-12)
cphase phase vss 1
rphase phase vss 1e12
* CLK switches within about a hundredth of a period, so the solver steps
* finely at its edges as it does on the block
bclk clk vss v = v(vdd) * (0.5 - 0.5 * tanh(20 * cos(62.83185307179586 * v(phase))))
rload vdd vss 1e6

* Nets that the calibration holds for its operating point
rint1 int1 vss 1e6
rint2 int2 vss 1e6
rq q vss 1e6
.ends
