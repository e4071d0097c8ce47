Phase bench of tp_quad_gen: 50 ohm sine source, mixer-quad load, started from free-running rings
* The sine starts after nfree input periods, the window is nwindow periods after nsettle more,
* and one period of tail holds the last falling edges. The input frequency f and the
* supply vdd come from the run.
* The output stages' edges take 40 to 130 ps, and at 100 points a period the step noise on
* their crossings read as up to 0.4 degrees of per-period spread at 470 MHz.
* With 10 settling periods the start record had not locked yet at sf, 1.62 V, -40 C,
* 665 and 860 MHz, so the bench keeps 16.
* chain = 1 also measures the pre-delay chain of a generator that has one, from clkp and
* clkn to its nets in1 and in3.
.param npp = 200
.param nfree = 3
.param nsettle = 16
.param nwindow = 8
.param tramp = 1n
.param chain = 0
.csparam freq = {f}
.csparam vsupply = {vdd}
.csparam nfree = {nfree}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam chain = {chain}

* block
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Xdut clkp clkn lo0 lo90 lo180 lo270 vdd 0 tp_quad_gen

* source, held at VDD/2 until the sine starts, with a differential kick after the ramp
Vsinep sinep 0 SIN({vdd/2} 0.6 {f} {nfree/f})
Vsinen sinen 0 SIN({vdd/2} -0.6 {f} {nfree/f})
Vkickp srcp sinep PULSE(0 0.6 {tramp} 20p 20p 100p 1)
Vkickn srcn sinen PULSE(0 -0.6 {tramp} 20p 20p 100p 1)
Rsrcp srcp clkp 50
Rsrcn srcn clkn 50

* mixer quad
.include $ROOT/benches/mixer_quad.inc

* KLU and saving only what the crossings and the fit read cut the run time.
.option klu
.save v(lo0) v(lo90) v(lo180) v(lo270) i(vdd)

* No operating point: every run starts from zero with the supply ramping up.
.tran {1/f/npp} {(nfree + nsettle + nwindow + 1)/f} 0 {1/f/npp} uic

* The chain's nets are saved only when its figures are asked for, because a
* generator without a chain has no in1 or in3.
.control
if chain ne 0
  save v(clkp) v(clkn) v(xdut.in1) v(xdut.in3)
end
.endc

.include $ROOT/benches/crossings.inc
.include $ROOT/benches/chain.inc
.end
