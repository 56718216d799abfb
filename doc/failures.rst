Design failures
===============

Each entry gives the symptom, its cause, the fix, and the run that showed it. Runs named as scratch runs were block transients at tt outside the committed benches, and their decks are not kept. The commits named from 3905fec to 8fdd71a were made on a line of work whose CI ran over its time limit, so they are not in this history; that work is commit d59bbe7, whose circuit and benches are those of commit 8fdd71a.

Ring cell
---------

The plain cell does not oscillate
   Symptom: with a 96-fin pair and 128-fin loads the ring decayed to its balanced point. Cause: a cell with 200 mV of swing has a small-signal gain near Vswing/(2·n·UT), about 3 at best, and the first cut had 2.1 at the balanced point. Fix: a 256-fin pair in weak inversion and an NMOS cross-coupled pair of 128 fins across the outputs, which gives a gain of 3.4. The cross-coupled pair is an addition to the plan's cell of a pair, loads and a tail. Run: scratch transient of the dco level at tt with ideal bias.

Load size and gain pull against each other
   Symptom: loads large enough for 400 mV at twice the current lowered the reduced-swing gain below the start-up limit. Cause: the same PMOS serves both modes. Fix: 96 fins of pmos_slvt, a compromise that holds 400 mV at ss. At full gate drive the weakest load corner is ss at 125 C, not -40 C. Run: scratch headroom deck at ss, -40 C, 0.665 V.

The ring swing falls short of the replica
   Symptom: ring nodes reach 75 to 80 % of the replica swing. Cause: the stages do not settle fully within a half period at 4 GHz. Fix: none yet. The replica still sets the swing's scale, and the trim range covers the amplifier offset of about 10 mV. Run: scratch transient at tt in both modes.

The tail does not double in fallback
   Symptom: the tail reaches about 1.56 times its reduced-swing current. Cause: the tail sits at 0.24 V while the nbias diode sits at 0.48 V, so the mirror ratio moves with the mode. Fix: a tail segment in every cell and in the replica, whose gate the fallback line switches from vss to nbias, so that the tail grows at the same gate voltage, and a load segment switched in with it. The mirror input keeps its 12 fins in both modes. Run: scratch headroom deck at ss, -40 C, 0.665 V in fallback.

Wider loads collapse the swing at ff
   Symptom: with 128-fin loads in the cells and 32 fins in the replica, pbias at ss, 125 C rose from 0.159 V, where the replica amplifier sits at the bottom of its range, to 0.231 V with sense within 3 mV of target, but at ff, 125 C the amplifier sat at the top of its range (pbias 0.409 V, sense 20 mV above target) with 171 mV of swing against 212 mV, and the I clock never crossed half the supply at band 31. Cause: at a given pbias the load current spreads more from ss to ff than the amplifier's output range (about 0.16 to 0.41 V) spans, so one load width cannot keep pbias inside that range at both corners. Fix: none yet. The reduced-swing loads stay at 96 fins, and pbias at ss, 125 C stays near 0.16 V. An amplifier whose output reaches higher at ff, or a second stage, is the remaining fix. The current-mirror amplifier below is that fix, and the loads are now 128 fins. Run: scratch settling of the bias without the ring at ss, 125 C and ff, 125 C in reduced swing and a hold run of the oscillator deck at band 31.

The load segment cannot hold fallback pbias inside the amplifier's range
   Symptom: in an operating-point deck of the replica alone with nbias held at its settled value and a tail segment of twice the tail, a load segment of 8, 12, 16, 24 and 32 replica fins gave pbias 0.163, 0.189, 0.212, 0.248 and 0.275 V at ss, 125 C, while at ff, 125 C 8, 12, 16 and 24 fins gave 0.351, 0.368, 0.382 and 0.404 V with sense 27 to 55 mV above target, at the top of the amplifier's range. Cause: the spread of the entry above, at the fallback current. Fix: none yet. The segment is 48 fins in a cell (12 in the replica), which keeps the top at ff from moving further and lifts pbias at ss, 125 C from 0.156 to 0.19 V. Run: scratch operating-point deck of the replica at ss, 125 C and ff, 125 C in fallback.

Fallback runs 13 % fast at ff, 125 C
   Symptom: with the 72-fin tail segment, fallback ran 4.1 % above reduced swing at band 31 at ss, 125 C, 4.0 % at tt and 1.8 % at ff, -40 C, but 13.5 % above at ff, 125 C (3.0032 against 2.6464 GHz), which lifts fallback's lowest frequency there to 3.0050 GHz. Cause: at ff, 125 C in fallback the replica amplifier sits at the top of its range (pbias 0.399 V, sense 52 mV above target in the replica's operating-point deck), so the loads are too strong and the swing is about 313 mV in place of 430 mV. Fix: none yet. It needs the amplifier range of the entries above. Run: dco bench at ss, 125 C, tt, ff, -40 C and ff, 125 C on the schematic, and the scratch operating-point deck of the replica at ff, 125 C.

Bias and replica
----------------

The swing comparator's kickback moves the replica
   Symptom: the same code ran 0.3 % faster when a run started from initial conditions than when it started from an operating point, and rep sat 3 mV higher. Cause: the StrongARM's kickback onto rep and swref depends on its last decision, and with inputs equal to within millivolts that decision depends on the run's history, so the replica settled to a different point. Fix: 20 kohm and 100 fF between rep and swref and the comparator's inputs, so that the kickback lands on the capacitors. Run: the dco deck at band 8, fine 364, tt, started both ways.

Stiffer replica ladders lose the ring's clock at ff, 125 C
   Symptom: with the sense ladder at a fiftieth of its resistance (about 28 uA from rep) and the replica's tail cut from 32 to 30 fins to make up for that current, the dco bench at ss, 125 C read 1.8469 to 5.1883 GHz with 26.33 % of overlap in reduced swing and 1.8481 to 5.2881 GHz with 43.97 % in fallback, but at ff, 125 C the ring gave no clock at band 24 in the probe run, and at ff, -40 C band 31 ran at 3.0611 GHz in reduced swing against 2.6558 GHz before, with 6.45 % of fine span against 9.52 %. Cause: the ladder's current is drawn from rep, so the replica's loads carry more than its tail and the loop sets the ring's loads too strong. That current grows at ff, where the resistors are 20 % low, so a fixed cut of the tail makes up for it at one corner only. Fix: none kept. The sense ladder at a tenth of its resistance (about 6 uA, 2 % of the replica current) with the tail at 32 fins, the swing ladder at a hundredth and a 32-fin rvt input pair read 1.8380 to 5.2030 GHz with 33.82 % of overlap in reduced swing and 1.8671 to 5.3503 GHz with 47.69 % in fallback at ss, 125 C, and in the replica's operating-point deck pbias carried 50 nV/rtHz at 1 MHz in reduced swing and 20 nV/rtHz in fallback at ss, 125 C against 150 and 62 nV/rtHz with today's ladders. But at ff, 125 C the ring again gave no clock in the probe run, at band 0, and with the 8-fin lvt pair kept it gave none at band 8, although the replica's operating point there (pbias 0.366 V, 195 mV of swing) was within 1 mV of the ladders of today. The sense ladder takes the clock, through its current, and the swing ladder has no part in it (see the next entry). Run: dco bench on the schematic at ss, 125 C, ff, 125 C and ff, -40 C (reduced swing only, stopped after its probe) on the working tree, and the scratch operating-point and .noise deck of the replica.

The sense ladder's current thins the ring's swing at ff, 125 C
   Symptom: in the failing probe run of the entry above (swing ladder at a hundredth, sense ladder at a tenth, 8-fin lvt pair) the ring was neither latched nor stuck in common mode, and the bias did not ring. It oscillated at every probe band with its common mode at 0.66 V and pbias flat within 1 mV, but its differential swing at band 0 fell from about 100 to 90 mV, and the peak of clk_i over the last nanosecond of each probe hold (bands 31, 24, 16, 8 and 0) read 0.72, 0.64, 0.41, 0.25 and 0.16 V against 0.73, 0.72, 0.66, 0.55 and 0.38 V with the ladders of today, so the converters stopped switching at band 8. Cause: the sense ladder draws about 6 uA from rep, 2 % of the replica's current, so the loop sets pbias 5 mV lower for the same rep (0.362 against 0.367 V), the ring's loads run stronger than the replica's, and the ring's swing shrinks. With the ladders of today the converters at ff, 125 C already reach only 0.38 V at band 0, 13 mV over half the supply, so a few millivolts of pbias take the clock. The swing ladder at a fortieth on its own moved pbias at ff, 125 C by 0.3 uV and cut pbias noise at ss, 125 C from 150 to 118 nV/rtHz in reduced swing and from 62 to 47 nV/rtHz in fallback. The sense ladder at a tenth drawing from rep gave 52 nV/rtHz and moved pbias at ff, 125 C by -4.9 mV, as in the failing trial. Fix: return the sense current into rep (next entry). Run: the failing probe deck rerun with the ring nodes, clk_i and the bias lines written, the same deck on today's netlists, and the scratch operating-point and .noise deck of the replica with nbias held at its settled value (0.4067 V at ss, 125 C and 0.3287 V at ff, 125 C).

A resistive return of the sense current follows the amplifier's error
   Symptom: with the sense divider's current returned into rep from vdd through resistors of the same kind, pbias at ff, 125 C in the replica's operating-point deck moved by -0.3 mV with the divider at a tenth of its resistance, but by -2.7 mV at a fortieth. Cause: the return is exact where rep equals swref at trim code 8, because swref is a fixed share of the supply in each mode (0.4 of the divider's resistance from vdd in reduced swing, 4/3 in fallback), and it tracks the resistors over process and temperature. The amplifier's own error moves rep off swref (+25 mV at ff, 125 C and -22 mV at ss, 125 C with the 8-fin lvt pair), and the return and the divider then differ by that error over the two resistances in parallel. Fix: a 32-fin rvt input pair, which cuts the error to +17 and -16 mV, so that pbias at ff, 125 C sits 2.4 mV above today's with the divider at a fortieth (4.1 mV above it at a tenth). The residual is then 2.4 uA at ss, 125 C, where the return gives 21.4 uA for 19.0 uA, and it grows as the trim code moves from 8. At codes 0 and 15 pbias sits 12 to 15 mV below and 7 mV above its value with the ladders of today at ss, 125 C and ff, 125 C, which widens the trim's reach on the ring's loads. Run: scratch operating-point deck of the replica at ss, 125 C and ff, 125 C, and the dco bench at ff, 125 C with the divider at a tenth and the 32-fin pair (2.5838 to 7.3116 GHz, 64.93 % overlap in reduced swing, 2.9426 to 8.0028 GHz, 59.94 % in fallback), not kept.

Resistor ladders set the noise on pbias
   Symptom: at ss, 125 C pbias carried 143 nV/rtHz at 1 MHz in reduced swing, with the ladders giving most of it, and the random jitter estimate read 22.2 ps in reduced swing and 34.3 ps in fallback at KP = 4. Cause: the swing ladder (160 to 400 kohm) and the trimmed sense divider (about 800 kohm) reach the amplifier's input with their thermal noise, and the 1:2 divider doubles it at rep. Fix: both ladders at a fortieth of their resistance (50 uA in the swing ladder, 25 uA in the sense divider at tt, about 52 uW together), the divider's current returned into rep by R11 and R12 with a switch in reduced swing, the trim switches 40 times wider, and a 32-fin rvt input pair. C1 now charges in 0.2 ns. In the replica's .noise deck at ss, 125 C pbias fell from 150 to 42.5 nV/rtHz in reduced swing and from 62 to 17.4 nV/rtHz in fallback. The jitter bench at ss then read 44.1 and 24.1 nV/rtHz, random jitter estimates of 7.71 and 4.90 ps at KP = 4, and fine-step time constants of 2.64 and 1.05 ns with dead times of 1.13 and 0.64 ns. Both estimates remain over their rows of 5.0 and 4.0 ps. The loop bench at tt in reduced swing locked (locked = 1, 3.871 mW, spur -54.2 dBc, recovery 1.396 ps a cycle against the fitted model's 1.181 ps). Run: jitter bench and dco bench at ss, 125 C, ff, 125 C and ff, -40 C on the schematic (table below), the loop bench at tt in reduced swing on the schematic of commit 8f64090, and the scratch operating-point and .noise deck of the replica.

   ==============  ================================  ================================
   Point           Reduced swing (GHz, overlap)      Fallback (GHz, overlap)
   ==============  ================================  ================================
   ss, 125 C       1.7962 to 5.1066, 36.09 %         1.8517 to 5.3112, 45.84 %
   ff, 125 C       2.6136 to 7.3524, 63.12 %         2.9897 to 8.0707, 56.56 %
   ff, -40 C       2.6730 to 7.4911, 52.46 %         2.6894 to 7.4651, 58.87 %
   ==============  ================================  ================================

The fine step settles slowly at ss, 125 C
   Symptom: the jitter bench at ss fitted the fine step with a time constant of 4.75 to 4.9 ns in reduced swing and 2.7 ns in fallback, which slows the loop's recovery there. Cause: the replica loop's bandwidth at ss, 125 C, set by the amplifier's transconductance against the 250 fF on pbias. Fix: the 32-fin rvt input pair of the entry above. The ladders at a fortieth do not speed the loop at ss but remove the pole at the sense node, which damps it at ff, -40 C. In the replica deck with nbias stepped by 2 mV and 768 fins of load gate on pbias, the time to 63 % at ss, 125 C in reduced swing read 3.25 ns before, 3.57 ns with the ladders alone and 2.51 ns with the pair, and the overshoot at ff, -40 C read 25 %, 2.5 % and 9.9 %. The jitter bench at ss now fits 2.64 ns after a dead time of 1.13 ns in reduced swing and 1.05 ns after 0.64 ns in fallback. At ff, -40 C the jitter bench's ring run at band 2, fine 611 (6.67 GHz), averaged over four periods, overshoots its 128-code step by 19 % in reduced swing and 31 % in fallback in one peak, after which it stays within 6 % of the step. Before, it overshot by 58 % and 65 % after a dip the wrong way and then swung by 25 to 35 % of the step. The first-order fit collapses to a time constant near zero there in both versions. Run: jitter bench at ss, the jitter bench's ring run at ff, -40 C in both modes on the schematic, and the scratch step deck of the replica.

The replica loop still overshoots at ff, -40 C
   Symptom: with the ladders and the pair of the entries above, the fine step at ff, -40 C overshot by 19 % in reduced swing and 31 % in fallback, while the time constant at ss, 125 C stayed at 2.64 ns. Cause: a second pole in the replica loop, which the 250 fF on pbias alone does not keep clear of the crossover where the loop is fastest. Fix: 150 fF in series with 1 kohm from pbias to vdd, which puts a zero near 1 GHz, and 50 fF directly on pbias to hold it against the ring's ripple above the zero. In the replica's step deck 200 fF alone sped ss, 125 C from 2.51 to 2.08 ns but raised the overshoot at ff, -40 C from 9.9 to 13.6 % in reduced swing and from 45 to 51 % in fallback, 250 fF with 1 kohm removed the overshoot in reduced swing but left ss at 2.48 ns, and the kept network read 2.07 ns, 5.2 % and 33 %. The jitter bench at ss then fitted 2.28 ns after a dead time of 0.90 ns in reduced swing and 1.04 ns after 0.43 ns in fallback, with the same pbias noise and random jitter estimates of 7.59 and 4.75 ps, and the ring run at ff, -40 C overshot by 13.5 and 20.2 %. The dco bench read 1.7944 to 5.1095 GHz (36.26 %) and 1.8517 to 5.3111 GHz (45.89 %) at ss, 125 C, 2.6138 to 7.3522 GHz (63.14 %) and 2.9897 to 8.0708 GHz (56.58 %) at ff, 125 C, and 2.6735 to 7.4941 GHz (52.45 %) and 2.6893 to 7.4647 GHz (58.86 %) at ff, -40 C, in reduced swing and fallback. The loop bench at tt in reduced swing locked (locked = 1, 3.871 mW, spur -53.0 dBc, recovery 1.268 ps a cycle against the fitted model's 1.060 ps). Run: jitter bench at ss, the jitter bench's ring run at ff, -40 C in both modes, the dco bench at the three points and the loop bench at tt in reduced swing on the schematic, and the scratch step deck of the replica.

The fine code acts slowly and first in the wrong direction
   Symptom: a fine-code step of 128 LSB moved the frequency 30 % of its final step the wrong way within 4 ns, then reached its final value with a time constant near 12 ns, and the loop deck's pre-roll took about 30 reference cycles to settle after the reset codes. Cause: at a fixed pbias a change of tail current changes the swing but hardly the delay, so the frequency follows only as the replica loop moves pbias, and that loop was slow, with 2 pF on pbias and 20 uA in its amplifier. Fix: 250 fF on pbias and 60 uA in the amplifier, after which a 63 LSB step settles in about 2 ns with no wrong-way kick. The reference now ripples the frequency by about 3.5 MHz peak at 250 MHz. Run: dco deck at band 9 and 13, tt, with the fine code stepped at 20 or 40 ns.

The replica amplifier sticks in fallback
   Symptom: rep sat at 0.12 V. Cause: the 2-fin lvt NMOS mirror put the PMOS input device in triode at inputs near 0.15 V. Fix: an 8-fin slvt mirror. Run: scratch settling transient in fallback.

The swing reference is 9 mV low
   Symptom: swref 9 mV under its target in fallback. Cause: the drop across a 1-fin ladder switch. Fix: a 4-fin switch. Run: scratch DC check of the ladder.

en does not turn the tail off
   Symptom: with en low, nbias stayed at 0.21 V. Cause: a weak pull-down against the DAC current. Fix: a 16-fin pull-down, which holds nbias at 45 mV. Run: scratch DC check of fine_dac.

The ring does not start at ff, 125 C
   Symptom: at ff, 125 C, 0.735 V in reduced swing the dco bench's first settling run kept the ring nodes between 0.63 and 0.71 V and clk_i below 0.2 V. From the same settled bias the ring did oscillate at band 16, fine 0, at 3.9 GHz, but with 156 mV of differential swing, under half the replica's, which does not switch the converters. Fallback from its own settled bias ran at 4.16 GHz at the same code.

   Cause: the replica amplifier runs out of output range. At ff, 125 C the loads need pbias near 0.36 V for the 210 mV target, while amp_tail sits at only 0.48 V because the slvt input pair's threshold falls with temperature. N13 left saturation at pbias 0.336 V (0.140 V across it, vdssat 0.159 V), and the replica settled 41 mV short. The single-stage amplifier's error grows with the distance between pbias and amp_mirror: it reads +41 mV at ff, 125 C and -25 mV at ss, 125 C (pbias 0.136 V). At 125 C the pair's gm/I falls from 23.5 to 20.2 per volt, so even an exact swing gives a cell gain of only about 2.4, and the 41 mV shortfall took it to 1.87. The small-signal gain of the four stages where their phase closes the loop fell to 2.2, against 23 at tt and 5.6 at ss, 125 C, where the ring runs. Every other bias line was in saturation and near its usual level: the tail device had 0.50 V across it (vdssat 0.15 V), the pair and cross-coupled devices 0.16 V (vdssat 0.10 V), the DAC mirror 0.40 V, and sc_bias held its integrating node at 0.383 V and pref at 0.439 V. The table gives the operating points, reduced swing, band 16, fine 512, before the fix.

   ================================  =========  ==========  ===========
   Quantity                          tt, 25 C   ff, -40 C   ff, 125 C
   ================================  =========  ==========  ===========
   sc_bias node x, gate (V)          0.353,     0.371,      0.383,
                                     0.331      0.376       0.433
   pref, nbias (V)                   0.337,     0.384,      0.439,
                                     0.387      0.358       0.338
   pbias, rep, swref (V)             0.259,     0.355,      0.336,
                                     0.503,     0.541,      0.565,
                                     0.498      0.524       0.523
   N13 drain-source, vdssat (V)      0.244,     0.177,      0.140,
                                     0.132      0.098       0.159
   Ring common mode, tail (V)        0.629,     0.677,      0.668,
                                     0.415      0.462       0.505
   Pair gm/I (1/V)                   23.5       30.7        20.2
   Cell gain                         3.33       4.80        1.87
   Loop gain where the phase closes  23         97          2.2
   ================================  =========  ==========  ===========

   Fix: lvt devices for the amplifier's input pair (N12, N13), which lift amp_tail by about 50 mV, and a second device under each side of the NMOS mirror (N16, N17) so that its ratio holds while pbias sits far from amp_mirror. The replica then settles 23 mV short at ff, 125 C, 0.735 V and 15 mV short at 0.665 V, the cell gain there is 2.15 and 2.01, and the loop gain where the phase closes is 3.95 and 3.0. The ring runs at both supplies, at 3.79 and 3.53 GHz at band 16, fine 512, with clk_i swinging rail to rail at a duty of 33 and 40 %. Fallback at ff, 125 C runs at 4.20 GHz with 51 % duty. At tt the same code runs at 3.145 GHz where it ran at 3.192 GHz, because the replica error there fell from +4.7 to +0.1 mV. This fix is partial. The loop gain at ff, 125 C stays below that of ss, 125 C (6.0 after the fix), and the duty of 33 % is poor. At the passive crossings the loop gain rose from 3.2 to 4.5 (ff, 125 C, rscale and cscale 1.2) and from 4.2 to 5.0 (ss, 125 C, 0.8). The cell gain in fallback moved from 70 to 54 at ss, -40 C, 0.665 V and from 24.5 to 27.4 at tt, both still short of the cross-coupled pair's latch. The amplifier's tail current at ss, -40 C in reduced swing fell from 35 to 27 uA, which slows the replica loop there by about a fifth. The remaining error needs an amplifier with more gain and output range than one stage gives at 0.665 V. A trim code of 12 in place of 8 brought the replica to its target at ff, 125 C and gave 37 % duty.

   Run: scratch settling runs of the bias without the ring (dco.settle's first phase, 400 ns) at each corner, then scratch operating points of the oscillator with pref held at its settled value, with the ring broken before cell 1 for an AC loop gain, and scratch 6 to 12 ns transients of the dco deck from the settled bias at band 16, fine 512, then the dco bench at ff, 125 C on the fix, which settled and swept every band in both modes: 2.567 to 6.599 GHz with 67.8 % overlap in reduced swing and 2.864 to 7.166 GHz with 65.1 % in fallback, in 1400 s of CPU. All figures come from the schematic.

The single-stage replica amplifier runs out of range at the hot corners
   Symptom: in the replica's operating-point deck at trim code 8, with nbias held at its settled value (0.4067 V at ss, 125 C and 0.3287 V at ff, 125 C), the amplifier's error referred to rep read -16.3 mV at ss, 125 C and +16.3 mV at ff, 125 C in reduced swing, and +81.9 mV at ff, 125 C in fallback, where pbias sat at 0.400 V at the top of its range. Cause: the output of a single stage sits on its input pair and tail, so it cannot swing pbias from 0.14 V at ss, 125 C to 0.42 V at ff, 125 C and keep its gain at both ends. Tried, and not taken into the design yet: a second stage. The first stage kept its 32-fin rvt pair, now stacked (N26, N27), and its NMOS mirror, and its output ``first`` drives a stacked 40-fin slvt common-source stage (N28, N29) loaded by a stacked PMOS source of about 90 uA (N30, N31). 250 fF in series with 3 kohm (C22, R14) from pbias to ``first`` set the dominant pole. The inputs swap sides to keep the loop's sign. The width of the common-source stage sets how the systematic error splits between the corners: 32 fins gave -4.7 mV at ss, 125 C and +0.6 mV at ff, 125 C, 40 fins -2.6 and +2.4 mV in the worse mode. From sense to pbias the gain is at least 30.2 dB from 0.1 to 0.5 V at ss, 125 C (51.3 dB at 0.3 V), 35.0 dB at ff, 125 C and 48.0 dB at ff, -40 C.

   ===================  ======================  ======================
   Error at rep (mV)    Reduced swing, codes    Fallback, codes
                        0, 8, 15                0, 8, 15
   ===================  ======================  ======================
   ss, 125 C, 0.665 V   -48.8, -2.6, -1.5       -0.5, -0.2, 0.0
   ff, 125 C, 0.735 V   +0.4, +0.8, +0.8        +2.8, +2.4, +2.1
   ===================  ======================  ======================

   At ss, 125 C, code 0 in reduced swing pbias reaches 0.046 V and rep stays 49 mV under its target, because the replica's loads are then fully on. No amplifier reaches that point, and the single stage read -62 mV there. In the replica's step deck (nbias stepped by 2 mV, 768 fins of load gate on pbias and 384 on pbias_fb) the loop is stable at both corners, but slower at ss, 125 C in reduced swing: overshoot at ff, -40 C 0 % in reduced swing and 36.6 % in fallback (5.2 and 33 % before), time to 63 % at ss, 125 C 5.79 ns in reduced swing and 1.16 ns in fallback (2.07 ns in reduced swing before). The noise on pbias at 1 MHz at ss, 125 C in the replica's .noise deck rose from 42.5 to 67.0 nV/rtHz in reduced swing and from 17.4 to 19.2 nV/rtHz in fallback. The unstacked pair gave 61.2 nV/rtHz and 4.50 ns, but +3.7 mV at ff, 125 C in fallback and 47.6 % of overshoot at ff, -40 C. Both costs reach the jitter estimate at ss, which was not rerun, and the loop was not run with it, so the sheet stays as it was until the bias chain is quiet. The dco bench on the schematic read the figures below.

   ===================  ================================  ================================
   Point                Reduced swing (GHz, overlap)      Fallback (GHz, overlap)
   ===================  ================================  ================================
   ss, 125 C            2.0149 to 5.3868, 48.36 %         1.8775 to 5.4319, 53.82 %
   ff, 125 C            2.4549 to 7.0877, 69.73 %         2.6830 to 7.5294, 67.40 %
   ff, -40 C            2.5820 to 7.3090, 56.16 %         2.6456 to 7.3453, 60.33 %
   tt, 25 C             2.1999 to 6.3786, 56.62 %         2.2848 to 6.4982, 54.97 %
   ===================  ================================  ================================

   Run: the scratch operating-point, step and .noise decks of the replica, and ``signoff sim signoff/mahtix.toml dco`` at ss, 125 C, ff, 125 C, ff, -40 C and tt on the schematic of a trial sheet of replica_bias, not committed.

sc_bias's quiet filter does not settle within the bias wait
   Symptom: a trial sc_bias met the noise aim in ``.noise`` at ss, 125 C (pref 28.1 nV/rtHz at 100 kHz and 3.5 nV/rtHz at 1 MHz, against 84.1 and 77.0 nV/rtHz today, with C1 as its 15.08 kohm resistor and the reference held high), but pref was still 45 to 64 mV from its final value 512 ns after enable. The trial drove pref from the amplifier with no resistor in series, put 30 pF (scaled by cscale) from pref to vdd, cut the vref ladder to 20 kohm a resistor, stacked an 8-fin input pair, fed the amplifier a small tail from pref and a fast tail for the bias wait switched off by a 400 kohm, 1 pF delay on en, and shorted a 1 kohm zero resistor after that delay. It kept C1, N7, N8, top, x and the ports, and nbias within 0.9 %, but x sat 11.4 mV from vref against 4.8 mV today. A 64-fin fast tail undershot by 31 mV, was still 15 mV off at 512 ns and raised the noise at 100 kHz to 36.4 nV/rtHz. Cause: about 14 pC must move onto the capacitor (36 pF at ss, where cscale is 1.2) within the wait, which needs 50 to 100 uA, and the fast loop cannot be faster than a few hundred kHz because of x's pole near 0.88 MHz (C1 times fref over 2 pi C4). At 100 kHz most of the noise is N16's own flicker (33 to 53 %), which only a lower loop corner removes, and the amplifier's offset grows from 7 to 16 mV as its current falls. Fix: none yet. A precharge of the capacitor while en is low, or a hold charged on the opposite reference phase, are next. Run: scratch .noise and settling decks of a trial sheet at ss, 125 C (schematic), not committed.

A quiet sc_bias with a fast start hands over too late and drifts when hot
   Symptom: a trial sc_bias cut pref's noise at ss, 125 C to 26.87 nV/rtHz at 100 kHz and 3.72 nV/rtHz at 1 MHz (84.07 and 76.96 before), and the random-jitter estimate at ss to 85.75 ps in reduced swing and 42.89 ps in fallback at KP = 4 (157.6 and 107.4 before), with sc_bias's share down to 2.35 ps and the fine DAC and replica then setting it (48.5 and 25.4 ps). The dco bench met every row at ss, 125 C, but stopped at ff, -40 C with "rs: the bias moved -3.043 % during the run", and at tt, 125 C the bias was still drifting 6.9 uV a period after 11 settling runs. The bias settle at ss took 118 s of CPU in place of 68 s. Cause: the trial drove pref from a slow amplifier (stacked 2-fin pair, 0.2 uA tail) into a 30 pF hold with no series resistor, with a 64-fin fast amplifier, a 1.5 kohm zero resistor and a timer on en for the bias wait. At ff, -40 C the fast state was still on at the end of the first 400 ns settling run, so the handover fell inside the ring's runs; at tt, 125 C the two amplifiers' offsets differ (x 2.6 mV above vref in the fast state, 7 mV or more in the slow one, from leakage into the weak slow amplifier), so pref moved about 1.1 mV a microsecond after the handover. Fix: none yet; the two amplifiers' offsets must match or the leakage into pref fall further, the fast state must end within 400 ns at every corner, and the settle must cost no more CPU. The sheet stays as it was. Run: scratch .noise and settling decks of the trial sheet, ``make jitter`` and ``signoff sim signoff/mahtix.toml dco`` at ss, 125 C and ff, -40 C on its commit fc6f590 (schematic, estimate from device noise).

A quieter replica leaves the loop 1.06 LSB off at ss, 125 C
   Symptom: a trial replica_bias with a half cell in place of a quarter, an amplifier four times as wide at four times the current, the swing ladder at a quarter and the sense divider at half its resistance cut the fine DAC's and replica's share of the random-jitter estimate at ss, 125 C from 49.2 to 20.1 ps in reduced swing and from 24.3 to 11.8 ps in fallback (whole estimate 102.1 and 101.2 ps at KP = 4, sc_bias then setting it), made the fine step faster (1.82 ns to 63 % at ss in place of 2.05 ns), and met every range and overlap row at tt, ss, 125 C and ff, -40 C. With pref held, pbias fell only from 44.9 to 30.8 nV/rtHz at 1 MHz in reduced swing, because the fine DAC's mirror puts 18.6 nV/rtHz on it through the fine path (about 1.8 V/V). In the loop bench the closed transistor cycles at ss, 125 C left -1.06 LSB of offset against the 1.0 LSB bound, so that run did not pass (locked 0), and step_agreement rose to 24.43 % at tt (16.47 before); tt in both modes and ff, -40 C locked (step_agreement 7.46 % in fallback and 52.83 % at ff, spur -43.82 dBc at ff). Cause: the offset left at ss comes from the placement of the closed run, whose passes in hold put the whole deck +0.11 LSB from the target; the trial moved the whole deck's drift over the closed cycles, which was not looked into. Fix: none yet; the sheet stays as it was. Run: scratch .noise decks of the bias chain with pref held, ``make jitter`` and ``signoff sim signoff/mahtix.toml dco`` at tt, ss, 125 C and ff, -40 C, and the loop bench at tt in both modes, ss, 125 C and ff, -40 C outside signoff, all on the trial's commit 03619da (schematic).

The bands of reduced swing at ss, 125 C do not overlap at the searched trim code
   Symptom: with the dco bench at the code that the sequencer's trim search picks (5 at ss, 125 C in reduced swing, from the comparator's answers 0000011111111111), reduced swing read 1.999 to 5.443 GHz with a 3 MHz gap between bands 2 and 3 (overlap -1.61 % against 20 %), and the model bench, with each band straight between its measured fine ends, did not lock from reset at N = 13 within 12 us nor relock after the NDIV write from 16 to 13. Band search picked band 14 (3.131 to 3.270 GHz), which needs fine 879 for 3.25 GHz, and acquisition hunted between bands 14 and 13 until the 1536-cycle limit sent it back to band search. At trim 8, the code at which the benches had run, the same oscillator read 36.3 % of overlap. Cause: at the swing that the trim sets, pbias sits at 0.12 V at fine 0 and 0.10 V at fine 1023, at the bottom of the single-stage amplifier's range, so the replica's error grows with the fine code (sense 12.9 to 20.5 mV below target in the replica's operating-point deck) and the DAC's extra current raises the swing instead of shortening the delay. Band 5's fine span is 4.3 %, about the band step. Fix: the current-mirror amplifier with 128-fin loads (the entry on it below), with which the search picks trim 8 there. The benches now run at the searched code and the model uses each band's two ends, so ``overlap_rs``, ``lock_time_rs`` and ``relock_rs`` are listed in ``signoff/pending``. Run: the dco bench and the model bench at ss on the schematic, commits 4026453 and 0ce2021, outside signoff.

No trim code sets the fallback swing at ff, 125 C
   Symptom: in the clean-clone signoff run of commit edba9c1 the dco bench at ff, 125 C read the swing comparator's answers 0000000000000000 in fallback, so the search failed at code 15 and the bench stopped without printing the figures of either mode. Cause: in fallback at ff, 125 C the replica amplifier sits at the top of its range. At trim 15 pbias stops at 0.400 V with sense 39.6 mV above target, and the replica's swing reaches 401.6 mV against the comparator's 416.3 mV (the replica's operating-point deck with nbias at 0.3367 V). The logic would set cal_fail there after a failed reduced-swing trim. At trim 8, where the bench had run, no search was made. Fix: the current-mirror amplifier with 128-fin loads (the entry on it below), which trims there at code 10. The dco bench now prints no figure for a mode whose search fails and goes on with the other, so ``range_fb_low``, ``range_fb_high`` and ``overlap_fb`` are listed in ``signoff/pending``. Attempt 2 in the entries below trims there at code 10. Run: the dco bench at ff, 125 C in that signoff run and on the commit that follows it, and the replica's operating-point deck, schematic.

A second amplifier stage holds the swing but stops the ring at the loop deck's start
   Symptom: a trial replica_bias with a second stage (two stacked 32-fin NMOS and a 120 uA PMOS source on pbias, 250 fF and 2.5 kohm of Miller compensation, the source's gate filtered over 20 ns) and 128-fin loads in the cells held the replica's swing within 1.6 mV from fine 0 to fine 1023 at all nine points in both modes, with sense within 2.7 mV of target and pbias between 0.195 and 0.441 V, and the search picked code 8 or 9 everywhere. The dco bench met every range and overlap row at tt, ss, 125 C, ff, -40 C and ff, 125 C (reduced swing 1.949 to 5.631 GHz and 61.1 % of overlap at ss, 125 C, 0.457 MHz a code), and the fine step at ss, 125 C settled with a 2.38 ns pole after 1.61 ns. But the loop bench at ss, 125 C failed, because the ring's record over a divider period spanned 3.01 periods, and at tt the divider landed 311 ps from its aim. Cause: every run of the whole deck starts from initial conditions, and the devices' internal nodes, which take no initial condition, start at zero. At that first step rep fell to 0.06 V and the fallback line rose to 0.56 V for about 30 ps, which kicked pbias from 0.212 to 0.41 V. The second stage then pulled pbias down to 0.178 V within 0.25 ns and back over about 5 ns, and with the loads that strong the ring decayed to its balanced point and restarted 4.5 ns later. The single-stage amplifier answers the same start without stopping the ring. Fix: none kept. The trial is attempt 1 against ``overlap_rs``. An output stage whose current is bounded, such as a current-mirror amplifier with a rail-to-rail output, keeps the range without the fast pull-down. Run: the replica's operating-point and step decks at all nine points, the dco bench at the four points, the loop bench at tt in both modes, ss and ff (stopped once ss had failed and tt had missed its aim), and its start and ring decks at ss rerun with the bias lines saved, all on the trial's commit e1381e4 on the schematic.

A current-mirror replica amplifier holds the swing and keeps the ring at the loop deck's start
   Symptom: a trial replica_bias with the single-stage amplifier turned into a current-mirror amplifier and 128-fin loads in the cells met every row that it was run against, but had not been through every bench. N13's drain goes to a stacked NMOS diode (N29, N30, 8 fins each, as N14 and N16), a stacked copy (N31, N32) feeds a stacked pmos_lvt diode (N33, N34, 4 fins each), and its stacked copy (N35, N36) sources the output while N15 and N17 sink it, so pbias reaches within about 0.15 V of vdd and the output current stays within the tail's. C3, R13 and C20 stay as the dominant pole, and N1 grows to 32 fins. In the replica's operating-point deck sense stayed within 2.7 mV of target in reduced swing at ss, 125 C and ff, 125 C, with the swing moving 2.7 mV from fine 0 to fine 1023 at ss, 125 C, and the step deck read 1.99 ns to 63 % at ss, 125 C and 12 % of overshoot at ff, -40 C (2.04 ns and 5.6 % for the single stage at trim 8). The dco bench read 1.9555 to 5.6297 GHz with 58.11 % of overlap in reduced swing (trim 8) and 1.9122 to 5.5094 GHz with 53.21 % in fallback (trim 9) at ss, 125 C, and 2.4668 to 7.1003 GHz with 68.90 % and 2.6939 to 7.5567 GHz with 67.87 % at ff, 125 C. The ring kept running through the whole deck's start, and the loop bench locked at ss, 125 C (offset 0.159 LSB, step_agreement 9.39 %, spur -56.95 dBc, 3.768 mW) and at tt in reduced swing (0.195 LSB, 8.14 %, -52.14 dBc, 3.887 mW). Cause of the earlier trial's failure: its second stage, not the wider range. Fix: in the design since commit 564a2cb, the third attempt against ``overlap_rs``, which it meets. In the clean-clone ``.ci/run`` of that commit every range and overlap row was met at the eight points other than ss, 125 C (least overlap 49.18 % in reduced swing at ss, -40 C and 45.74 % in fallback at ss, -40 C), and at ss, 125 C, where that run's probe stalled (the simulation entry below), the dco bench on commit e02abc8 read 1.9538 to 5.6160 GHz with 57.45 % at trim 8 and 1.9122 to 5.5094 GHz with 53.21 % at trim 9. The model locked from reset at N = 13, 16 and 19 within 4.881 us in reduced swing and 5.361 us in fallback at every corner and relocked within 3.980 us, and the loop bench locked at every point (offsets 0.195, 0.159 and 0.174 LSB in reduced swing at tt, ss, 125 C and ff, -40 C, -0.040 LSB in fallback at tt). It costs the figures that were already missed: the random-jitter estimate at ss rose to 208.36 ps in reduced swing and 131.49 ps in fallback, and the dco_mismatch bench stops at ss and ff (next entry). Run: the replica's decks, the dco bench at ss, 125 C and ff, 125 C and the loop bench at tt and ss in reduced swing on the trial's commit 41f83ff, then the clean-clone ``.ci/run`` of commit 564a2cb and the dco bench at ss, 125 C on commit e02abc8, schematic.

A converter stops under mismatch with the 128-fin loads
   Symptom: in the clean-clone ``.ci/run`` of commit 564a2cb the dco_mismatch bench stopped at ss, 125 C on seed 1 in reduced swing ("clk_i: no rise crossing of 0.3325"), where clk_i stayed between 0.595 and 0.666 V while clk_q switched, and at ff, -40 C on seed 21 (no rising edge of clk_i after 1 ns), so quadrature and carry had no figure there. Once each seed ran at the trim code that its own comparator answers pick, seed 21 at ff, -40 C picked trim 8 and missed 29 ring periods at clk_i and clkout at the bands nearest 3.25, 4.0 and 4.75 GHz (``converter_misses`` 29), while the nominal circuit missed none. Cause: the converter's first stage was an NMOS pair with a current-mirror load, whose gain at DC far exceeds its gain at the ring's frequency. The 1-fin loads' and inverter's offsets therefore moved its output level by about as much as the ring's 93 to 134 mV moved it, and its 1-fin inverter stayed on one side of its threshold. In a deck of the converter and the output buffer alone with ideal sine inputs of 100 mV at ff, -40 C, 2 of 3 seeds of that converter gave no clock at clkout at 4.75 GHz. Fix: each ring node drives its converter through 4 fF into a self-biased inverter, held at its own threshold by 500 kohm from its output to its input, so that no offset moves the switching level. The inn side's inverter drives the output chain, and the inp side's carries the same load. In the same deck the new converter switched on the nominal draw and 4 seeds at 3.25 and 4.75 GHz with 70 mV at ss, 125 C and 100 mV at ff, -40 C, and on the nominal draw and 2 seeds with 40 mV at 4.75 GHz and with 70 mV at 1.0 GHz. The dco_mismatch bench then read no missed period at tt, ss, 125 C and ff, -40 C over 30 seeds in both modes. Run: that CI run, the dco_mismatch bench with ``--seed-list 21`` at ff on commit c3d4a07, scratch sine decks of the converter alone, and the dco_mismatch bench at the three corners on the new converter (schematic).

The mismatch bench held trim 8 on every seed
   Symptom: the dco_mismatch bench ran every seed at trim 8, the logic's reset code, so at ss, 125 C it stopped on seed 1, whose own search picks trim 10 and whose converters switch there, and at ff, -40 C it could not show that seed 21 picks trim 8 itself. Cause: the seed's own search needs its comparator table, and the transient table costs about 300 s of CPU a mode. Fix: a seed's pref settles in a deck of sc_bias alone, operating points of the fine DAC and the replica give rep and swref at each trim code, and a 9 ns run of comparator copies reads the answers near the threshold, about 6 s a mode. On the nominal circuit at ff, -40 C in both modes and at ss, 125 C in fallback, and on seed 21 at ff in reduced swing, this read the same table as the transient. Run: the dco_mismatch bench at ff on commit c3d4a07 and transient tables on the same circuits.

Fine DAC and capacitor bank
---------------------------

A unary carry is off by 10 to 17 LSB under mismatch
   Symptom: the dco_mismatch bench read a worst carry error of 13.02 LSB at tt, 9.66 LSB at ss and 17.11 LSB at ff over 15 carries and 30 seeds, against 2 LSB, with a sigma of 3.1 to 5.3 LSB and -0.03 to -0.14 LSB with no mismatch. Cause: each carry adds a 64-fin unary element and removes 63 binary sinks of one fin per LSB, all at about 10 nA a fin in weak inversion, and both halves contribute about equally. Fix: none yet; about 8 fins per LSB. Run: signoff sim of the dco_mismatch bench at tt, ss and ff on commit de3c3b8 (operating points of the fine DAC with pref held at its settled level).

Floating capacitor plates stop the operating point
   Symptom: no DC solution at band 16. Cause: the bottom plates of switched-off bits float. Fix: 100 kohm (scaled by rscale) from each plate to vss. Run: scratch operating point of the dco level.

A unary carry steps short by 0.9 LSB
   Symptom: a step error of -0.9 LSB at the carries. Cause: the drop across the 1-fin switch of each unary element. Fix: 4-fin unary switches, which leave -0.07 LSB at the carry from 447 to 448. Run: scratch fine-code transients at band 8, 1 ps step, 40 periods.

A fine step recharges the DAC's elements
   Symptom: the dac bench read 39.37 LSB ns at tt, 31.52 at ss, 125 C and 43.26 at ff, -40 C against 0.5 LSB ns, worst at the carries 447 to 448 and 511 to 512. Cause: an element's node sits near 0 V while its line is off and is recharged from nbias when it turns on. Fix: none in the design yet. A trial current-steering DAC steered each sink between nbias and a dump node held at nbias by a copy of the mirror, through two matched lvt switches driven make-before-break by three local inverters, at 8 fins an LSB with an 8 times larger mirror feed and without C1. It read 0.392 LSB ns at tt and 0.574 at ss, 125 C, where the lag of the nbias pole and about 25 to 30 ps of driver delay remain on the 8 LSB steps; at ff, -40 C the bench's operating point failed ("timestep too small" after gmin and source stepping). With equal 2-fin switches the carries stepped about -0.43 LSB, because the unary switch's larger drop costs its sink current through DIBL, so the switches are sized for 1.6 uA a fin; a stacked pull-down in the driver kept the nbias switch on too long (-0.33 LSB ns at ss), and driving the switch straight from the line gave +0.5 to +1.27 LSB ns. The dco bench met every range and overlap row with the trial DAC at tt, ss, 125 C and ff, -40 C (0.358, 0.280 and 0.324 MHz a code in reduced swing), but the loop bench was not run with it. Run: the dac bench at tt, ss and ff on commit 2de38a9 and on the trial's commit 79b4d39, and ``signoff sim signoff/mahtix.toml dco`` on the trial (schematic).

The current-steering DAC trial lags every step by about 50 ps
   Symptom: a second trial of the current-steering DAC, with its operating point mended at ff, -40 C (below), read 3.26 LSB ns at tt, 4.16 at ss, 125 C and 2.76 at ff, -40 C on the dac bench, set every time by the move from 511 to 447 (64 LSB), which the first trial's version of the bench did not judge. Its 8 LSB steps read 0.32 to 0.39, 0.44 to 0.57 and 0.24 to 0.33 LSB ns, the move from 500 to 511 0.57, 0.74 and 0.46, and the carries 0.01 to 0.39 LSB ns. Cause: each step's current arrives late by a time that hardly depends on its size, 40 to 52 ps at tt, 54 to 72 ps at ss, 125 C and 30 to 43 ps at ff, -40 C, so a step's error grows with its size. At ss the step from 500 to 508 splits into about 24 ps before the tail current moves (the line's edge, the kit inverter, two driver stages and the switch), 13 ps of nbias's pole and 17 ps of the replica's answer through pbias. Doubling every driver device, a 16-fin mirror in place of 128 and lvt pull-downs in the nbias switch's driver each moved the lag by 1 ps or less. The trial's carries under mismatch fell from 13.02 to 3.95 LSB at tt (sigma 1.48 LSB, -0.19 LSB with no mismatch, 26 of 30 seeds still over 2 LSB), and the dco bench met every range and overlap row with it at tt, ss, 125 C and ff, -40 C (0.358, 0.280 and 0.324 MHz a code in reduced swing) with the oscillator decks at 2.5 ps. With the decks at 1.5 ps the loop bench locked with it at tt (offset 0.008 LSB, step_agreement 14.65 %, spur -55.26 dBc) and at ss, 125 C (offset -0.481 LSB, 0.13 %, -60.24 dBc) in reduced swing, but its 8 times larger mirror feed raised the power over the closed cycles from 3.88 to 5.11 mW at tt, and the whole deck took 42.0 s of CPU a reference cycle at tt against 30.1 s, 4829 s for the bench against 3362 s. At ff, -40 C the ring needed five settling runs where today's DAC needs one (19802 ppm a period of frequency drift in the first), and that run was stopped before its closed cycles. Fix: none in the design yet; the trial was not run through the loop at ff, in fallback or with the wire loads doubled, nor through the model bench, whose power ratio (67.79 % against 70 %) the larger feed moves. Run: the dac bench at tt, ss and ff (signoff sim), the dco bench and dco_mismatch at tt on the trial's commit 9805961, and scratch transients of the bench's deck at tt and ss.

The current-steering DAC's operating point fails at ff, -40 C
   Symptom: the dac bench's first operating point at ff, -40 C ended in "timestep too small" after gmin and source stepping, with every node voltage NaN. Cause: the dump switch's slow pull-down is a stack of two rvt devices with both gates on the line, so while the element is on both are off and the node between them floats, held only by leakage that is negligible at -40 C. Fix, in the trial: the lower device's gate on vdd, so the middle node always has a path to vss; the operating point then converged in under a second. Run: scratch operating points of the bench's deck at ff, -40 C, then the dac bench at ff on the trial's commit 9805961.

Detector, converters and buffers
--------------------------------

The I/Q spacing misses by more than ten times under mismatch
   Symptom: the dco_mismatch bench read a worst spacing error of 49.34 ps at tt, 47.43 ps at ss and 68.71 ps at ff over 30 seeds against 3 ps, always seed 4 in reduced swing on falling edges; on seed 4 at tt the rising edges erred by -25.5 ps and the falling ones by +49.3 ps. Cause: with only some devices drawn on seed 4 at tt, the converters' first inverters (N6 and N7, one fin each) gave -16.5 and +33.4 ps, their mirror loads (N4 and N5, one fin) -3.2 and +12.4 ps, their two-fin input pair +3.9 and +5.3 ps and the ring cells +4.1 and +5.2 ps, against +3.5 and +4.1 ps with no draw. An inverter's threshold offset acts through the slow single-ended output of the converter's first stage and moves its duty, so rising and falling edges err in opposite directions; the input pair, which the plan's arithmetic blamed, adds about 1 ps. Fix: in part. The converters are now AC-coupled into self-biased inverters (the entry on a converter that stops, above), so no offset ahead of the output chain moves the duty, and the worst error over 30 seeds fell to 7.57 ps at tt, 15.87 ps at ss, 125 C and 5.80 ps at ff, -40 C, where the nominal circuit reads 2.81, 5.83 and 1.15 ps. Run: signoff sim of the dco_mismatch bench at tt, ss and ff on commit de3c3b8, scratch runs of seeds 1 and 4 at tt with partial draws, and the dco_mismatch bench at the three corners on the new converter (schematic).

The I/Q spacing misses with no mismatch
   Symptom: +3.52 ps on rising and +4.15 ps on falling edges at tt and 7.24 ps at ss in reduced swing on the nominal circuit. Cause: clk_i drives the output buffer (6 fins), while clk_q drives 0.75 fF in place of the prescaler's 17 fins, so the converters carry unequal loads. With a second output buffer like clk_i's on clk_q the error fell to -0.03 and +0.02 ps. Fix: none yet; equal loads on both converters. Run: the same bench at tt and a scratch run with the matched load.

PMOS devices read as transmission lines
   Symptom: "Unable to find definition of model" for every PMOS. Cause: ngspice reads an instance named P as a transmission line. Fix: every MOS device, PMOS too, is named N. Run: first scratch netlist of bbpd.

The converter's duty is 25 % at 200 mV
   Symptom: d2c output high a quarter of the period in reduced swing. Cause: with the tail gate at vdd and lvt loads, the amplifier output sat at 0.25 V, below the inverter threshold. Fix: a self-biased tail and 1-fin slvt loads, which give 51 to 53 %. Run: scratch d2c transient with sine inputs at 4 GHz.

The detector output cannot be retimed by ref
   Symptom: a latch transparent while ref is high changed 60 ps after the next edge, and a flop on the falling edge changed 2.0 ns after the edge, both outside the window in which the logic registers early. Cause: at 50 % duty neither edge of ref lies inside the window. Fix: an RC delay of about 1 ns on the decision, from a resistor into MOS gate capacitance, so that only rscale spreads it. Run: scratch bbpd transient over skews at tt.

The detector offset is 8.3 ps
   Symptom: the decision flipped 8.3 ps from zero skew at the sources. Cause: the StrongARM samples about 4 ps after ref, and ref_buf is about 5 ps slower than the divider's driver. Fix: two inverters on div inside bbpd, which also keep the offset steady with doubled wire load. A single inverter was tried first and deadlocked the StrongARM. Run: scratch bbpd skew search at tt.

The detector's offset at its own inputs is -5 ps at tt and -8.5 ps at ss
   Symptom: in the loop bench's transistor runs, three of ten decisions at tt, at errors of -4.0 to -4.9 ps, and three at ss, 125 C came out late. A skew search at the detector's inputs (the divider bench's deck: ref_buf, the transistor divider at 4.0 GHz and N = 16, and bbpd, with each reference edge placed a set skew from its divider edge) put the error at which the decision turns from early to late between -6 and -4 ps at tt and between -9 and -8 ps at ss, 125 C. Cause: the fix of the entry above was measured between the sources, while the sign check judges the error at bbpd's own inputs, where the two inverters on div are about 5 ps slower than the sampler's lag after ref. Attempts at tt unless named: the second inverter at 4 fins (-7 ps); both inverters larger, 2 and 4 fins (-2.5 ps, and -4.6 ps at ss) or 3 and 6 fins (-2.5 ps); no inverter (+5.2 ps); one inverter with the sampler's inputs swapped, so that it takes divb against vref (+2.5 ps, +5.5 ps at ss, +1.5 ps at ff; 1 to 4 fins, an 8-fin input pair or a 16-fin tail moved it by 0.4 ps at most); one rvt inverter (+1.8 ps, +4 to +6 ps at ss), with 0.5 fF more on its output (-5 ps at tt and at ss); a stacked lvt inverter (0.0 ps, +2.9 ps at ss, -0.6 ps at ff); a stacked rvt inverter without wire load on the stack's inner nodes (-1.6, +1.0 and -1.2 ps). With the sides swapped, every sweep of a single inverter decided cleanly, where the earlier single inverter deadlocked the StrongARM. Fix: one stacked rvt inverter into the sampler's reference side, with vref on the other. With cwire on the stack's inner nodes it reads 0.0 ps at tt, +2.1 ps at ss, 125 C and -0.1 ps at ff, -40 C, each the middle of the two skews 0.5 ps apart that bracket it, all inside the sign check's 3 ps. The offset moves about 1.4 ps per 0.1 fF on divb, so the doubled wire loads move it too. Run: scratch skew searches at the three corners, one deck per variant.

The sampler's decision turns late in the reference's high phase
   Symptom: in the pd_mismatch bench at tt on nominal devices, the skew at which the detector's decision changes depended on when it was read: the sampler's outputs 0.15 ns after the reference edge put the detector's own offset at -1.59 ps, its latch 1.0 ns after the edge at -0.98 ps and 1.8 ns after at -0.74 ps, and copies up to about 1 ps past the change first took the divider as late and then as early. Cause: once the divider has risen, the inverted divider holds the losing side's input device off, so that side's output is held low only by its charge and leaks up until the cross-coupled pair turns over, while the reference is still high and the latch still follows the sampler. Fix: none in the circuit, since the nominal offset stays within 2 ps at every corner and the worst of 30 seeds within the 8 ps row (6.69 ps at ss). The bench reads the latch after the reference falls and the sampler precharges, which is the decision the logic takes. Run: pd_mismatch bench at tt outside signoff, nominal paths, at each read time.

Divider
-------

TSPC nodes have no operating point
   Symptom: NaN on every node and "timestep too small" at the start of the transient, and "Transient op failed" at ss. Cause: the internal nodes of a TSPC flop are undriven at DC while its clock is inactive. Fix: every deck that holds the divider or the prescaler ramps the supply from zero over 100 ps and starts the transient from initial conditions (uic). Run: scratch divider transient, then the dco bench's first settling run, which failed at node xpresc.a2t.

The swallow counter locks up
   Symptom: a 2-state loop at P = 6 and a 3-state loop at P = 8, with N = 16 measuring a wrong period and 37.5 % duty. Cause: a plain twisted ring is not self-starting. Fix: a mark term and a y3/y5 term in the first stage clear every lock-up state, checked over all 32 start states at P = 6 to 9. Run: logic sweep of the counter, then scratch transients from six lock-up states.

Prescaler wire loads on nets that nothing drives
   Symptom: "singular matrix" at node xpresc.a2t in the dco bench's first operating point, and six prescaler nets carrying a wire load that no device touches. Cause: the wire loads named a2, a2t, a3t, b2, b2t and b3t where the flops' nodes are a_s2, a_t2, a_t3, b_s2, b_t2 and b_t3, so the real nodes had no load and six capacitors floated. Fix: the loads sit on the real nodes. Run: a comparison of the netlists before and after the fix, then make netlist.

The retimer's hold margin is thin
   Symptom: at ff and 5 GHz the counter output changed 24 ps after the sampling edge. Fix: the retimer samples on the falling clock edge, which gives at least 59 ps of setup and 122 ps of hold. Run: scratch divider transients at ff, 5 GHz.

Logic and co-simulation
-----------------------

Read-back garbled above bit 31
   Symptom: a register read back 65408 in place of 11. Cause: the shim that vlnggen compiles tests output bits with an int shift, which fails for bits 31 and up of the 55-bit output vector. Fix: the cosim target compiles a copy of the shim with 64-bit shifts. Run: make model-registers.

The Verilog-A oscillator's bands ran the wrong way
   Symptom: the model's frequency rose with the band code. Cause: the fitted form was written as fmid times (1 + band_step) to the power band - 16, while a higher band adds capacitance and lowers the transistor oscillator's frequency. It did not show in the behavioural loop, which stays at band 16. Fix: the model takes its reference band (band0) and falls with the band code, with the fine gain scaled to the band. Run: reading the model against the loop bench's band search at tt.

OpenVAF folds a decoder expression wrongly
   Symptom: fine 492 decoded as 491 in the Verilog-A oscillator. Cause: OpenVAF folded w·(0.5 + 0.5·tanh(x)) with w = 1 into 0.5·tanh(x) - 0.5. Fix: the decoder uses 0.5·(1 + tanh(x)), and every band bit and ten fine codes were checked through a probe port. Run: make model-registers.

d_cosim drives nothing until its first input event
   Symptom: 390 ps of phase error at the start of the behavioural loop. Cause: d_cosim leaves its outputs undriven until the first input event after t = 0, so the oscillator read band 31, fine 0 for about 1 ns. Fix: the Verilog-A oscillator holds its centre frequency until a start time of 2 ns. Run: make model-loop.

Acquisition handed a slewing phase to the gear stages
   Symptom: with band and fine code exactly on target, lock was asserted 160 cycles after acquisition began with the divider 808 ps early and the oscillator 0.66 % slow, and then lost. Cause: acquisition ended after 32 cycles without a slip, but a phase that slews less than a reference period in 32 cycles slips no edge, so the gear stages took over while the integral was still far off. Fix: acquisition ends only after 32 slip-free cycles in which no run of equal decisions exceeds 6 and the decisions sum to within 8, which means the phase dithers about the edge. Run: the logic bench's case of band search and lock at N = 16 (benches/logic.py) on the logic of commit 8115b0f.

Clearing dco_en while locked latched cal_fail
   Symptom: in a logic bench case that clears dco_en while the loop is locked, the band stepped down 16 times to band 0 and cal_fail was set. Cause: with the oscillator stopped the divider stops, every cycle reads as a slip, and each slip adds 64 LSB to the integral until it rails and the band steps. Fix: the sequencer holds the start of its bias wait while dco_en is low, and a whole bias wait follows the write that sets it again. Run: logic bench case "oscillator disabled while locked" on the logic of commit 176a674 (failed) and of this change (passed).

Simulation
----------

Newton stalls at gates driven from the reference source
   Symptom: "Timestep too small" with trouble at node refin or xrefbuf.mid, at 4, 3.9, 3.7, 3.3 and 2 ps of maximum step, with trap or gear, KLU or Sparse, and with tighter or looser tolerances. A lone inverter driven through 50 ohm beside a ring showed the same stall at an ideal source driving gates. Cause: not found. The stall follows fast drain swings under gates that a stiff source holds, which points at the BSIM-CMG model's charge derivatives under OSDI. Fix: a maximum step of 1.5 ps, which ran 150 ns of the dco bench clean, at 0.73 s of CPU a nanosecond. Run: the dco bench's settling deck at tt with each step and option.

The settling check passed a bias that was still moving
   Symptom: the whole deck's frequency went on moving by 17 to 22 LSB over hundreds of cycles after runs that started from a state the dco bench called settled. Cause: the check compared single samples 4 ns apart against 0.1 mV. From power-up, sc_bias's amplifier slews the filter capacitors for about 100 ns and the bias then settles with a time constant of about 27 ns at tt and 46 ns at ss: a scratch transient of sc_bias and the DAC alone reached 1 mV of its end value on nbias after 216 ns and 10 uV after 352 ns, while 1 mV on nbias moves the ring by about 0.9 %. Single samples also carry the ring's ripple, so a tight limit on them never passes. Fix: the bias first settles in the deck without the ring, which runs at a 3 ps step for about a tenth of the cost a nanosecond, until the mean of each bias line over four reference periods moves less than 2 uV a period. The whole oscillator then settles from there in 36 ns runs until its own frequency, measured over four periods, moves less than 1e-5 a period; means of the bias lines with the ring running read 4 to 5 uV a period of drift that did not fall from one run to the next, the ring's ripple left in the window or a mode slower than the runs. Run: scratch sc_bias transient at tt over 3 us, scratch oscillator transients from power-up over 160 ns, then the dco bench at tt and ss.

The bias follows a full-scale fine jump for tens of nanoseconds
   Symptom: in the first one-run band sweeps, band 16 at fine 1023 moved 0.13 % at tt between the start and the end of the second sweep, 40 ns after the jump from fine 0, and 0.19 % at ss, 125 C after 80 ns. Cause: not confirmed. The DAC's own nodes settle within a nanosecond; the suspected path is the jump of nbias coupling into pref through the gate-drain capacitance of the DAC's 24-fin mirror, after which pref comes back through sc_bias's two 15 ns filter sections. Later runs showed that band 16 moves 0.06 to 0.3 % over a sweep even when the sweep starts from a state settled at its own code (0.31 % at ss, 125 C), so the band changes themselves move the bias, by a path not found yet. Fix in the bench: the second sweep holds fine 1023 for 40 ns before it measures, as the first version did, each sweep starts and ends at band 16 and prints how far it moved there, and a sweep that moved more than 1 % fails as unsettled. The range and overlap figures carry that error: 0.3 % is about 12 MHz of range and three to four points of overlap at 4 GHz. Settling again at fine 1023 with the settling check cost two to four minutes of CPU a mode, which the CI's time does not allow. The path into pref is open, and it bears on the loop, whose every fine step gives the same kick in small. Run: dco bench at tt and at ss, 125 C, and the signoff run stopped at 20 minutes. The bench now measures both fine ends in one run with two full-scale jumps, each followed by 7 ns without a measurement, because in scratch transients band 8 came within 0.07 % of its new frequency 3.7 ns after a jump at tt and within 0.08 % after 7.4 ns at ss, 125 C in fallback. It judges the drift at band 8, fine 0, from the probe run before the first jump to the end of the measuring run.

The detector stalls Newton at the default current tolerance
   Symptom: the fitted loop's deck, with only ref_buf, bbpd and four kit buffers as transistors, took 121 s of CPU for six reference cycles, at 10 to 29 Newton iterations a time point. Cause: the detector's SR latch and its 650 kohm output delay carry nanoamperes, and BSIM-CMG's currents under OSDI carry roundoff near the default abstol of 1 pA, so Newton wanders there. Removing the latch and output stage, or setting abstol to 10 pA, each brought 5 ns of the deck from 126 s to under 2 s; the oscillator deck, at 3 iterations a point, did not change. Fix: every deck runs with abstol = 10 pA, far below the nanoamperes that any node of the design carries. Run: scratch profiles of the fitted loop's deck at tt with each block and option.

A larger time step stalls at the reference everywhere
   Symptom: at a 3, 4 or 5 ps maximum step the oscillator deck stops with "timestep too small" at node refin, ref or an inner node of a kit inverter, after 5 to 51 ns. A capacitor of 0.15 or 2 fF on refin, edges shaped by tanh, gear integration, 100 Newton iterations a point and looser tolerances each moved the stall but did not remove it; the trouble holds at time steps of 1e-23 s, which points at a discontinuity in the device model rather than at the step control. The deck without the ring runs clean at 3 ps in most runs, and its runs fall back to 2 ps when it stalls. Fix: none found; the oscillator and loop decks keep 1.5 ps. Run: scratch 10 and 60 ns runs of the dco bench's settling deck at tt with each setting.

The CI did not finish in its two hours
   Symptom: the CI run of the commit with 300 closed-loop cycles was stopped at 7200 s during signoff's benches. Cause: on the machine that ran it, of the same kind as the one the benches were sized on, a nanosecond of the oscillator deck took 4.7 s of CPU and a reference cycle of the whole deck about 34 s with other runs beside it, about six times the rates recorded when the benches were sized; the benches are now sized for that machine. Each dco point ran 128 separate frequency runs with their own start-up, and each loop run about 500 cycles of the whole deck. Fix: each fine end's band sweep is one run; the dco bench leaves out the static code inverters and the loads that the loop deck carries; five carry steps run at tt and 25 C only; the loop bench runs the whole deck twice (12 cycles in hold to measure, then the same with the code corrected and the reference placed) and closes the loop for 12 cycles under signoff. Listing the loop bench first in the configuration did not make signoff start it first. Run: the CI output of that commit, then timed runs of both benches at tt.

The loop bench runs over twice its CPU budget
   Symptom: the loop bench took 2834 to 3254 s of CPU a corner outside signoff (tt, ss, 125 C and ff, -40 C in reduced swing), against 20 minutes, and in the CI run of commit 5fca6a3 the runs at tt and at ff, -40 C passed their 75-minute time-out. Every ngspice run there took about 1.7 times the CPU of the same run outside CI, with eight runs at once on the machine. Cause: the whole deck costs 40 to 60 s a reference cycle, and the bench runs it for about 30 cycles (two passes in hold of 7.25 cycles and the closed run of 15.75), beside 540 s of oscillator measurements and a settling run of 300 to 550 model cycles. A 2 ns profile of the whole deck spent 32.1 of its 36.0 s in device evaluation, at 2.9 Newton iterations a time point and the 1.5 ps maximum step at every point. Of the deck's 2281 nodes, 1971 are inside the kit's extracted netlists of the 41 interface cells. Tried and not kept: the kit's schematic netlists (CDL) for those cells, with the supplies first as the extracted cells and every instance have them. Over the first 12 ns of the closed run's deck at tt they cut the CPU from 196.8 to 154.0 s, with the divider's edges moved by 0.14 ps or less, but the first pass in hold of the loop bench then stalled at tt in both modes and at ss, 125 C and ff, -40 C in reduced swing ("timestep too small") at the start of a falling edge of the reference, at 18.985 ns with the 1.5 ps step and at 14.985 ns with 1 ps, with or without a wire load on the bridges' outputs. The extracted cells put their input resistance between those gates and the reference's buffer and the bridges, and with them the same passes run clean. A 2.5 ps maximum step ran 12 ns of the deck clean in 79.6 s but slowed the ring by 0.054 ps a period (171 ppm, about 1.9 LSB), and a 3 ps step stalled at 4.24 ns, so the step stays at 1.5 ps. The bench stays over its budget: the passes in hold and the closed run are what the proof needs, and the oscillator measurements and the settling run are the specification's. Its time-out in signoff's configuration is 110 minutes. Run: the CI run of commit 5fca6a3, the loop bench outside signoff with each netlist, and scratch reruns of the closed run's deck at tt over 12 and 16 ns and of the hold deck at tt over 30 ns with each netlist, step and load.

The flow bench ran out of its 20 minutes
   Symptom: ``.ci/run`` on a clean clone of commit 697601a ended with the spec and goals checks in error: the flow bench "had not finished after 20 minutes", so the five flow rows, logic_power and the power_total_mw goal had no figure. Every other bench finished, and every other row printed the figure of the run of commit e62564a or was on the pending list. Cause: the flow had taken 1121 s in the run of e62564a, within 80 s of its time-out, and the dco_mismatch and dac benches added about 40 minutes of CPU beside it in this run. That run took 6235 s, of which the two planted faults, which run after every bench, took 756 s at the end; both were caught. Fix: the flow's time-out is 45 minutes. Run: the clean-clone CI run of commit 697601a; the whole CI was not run again on the fix.

A 2.5 ps step takes the loop's offset past its bound
   Symptom: with the oscillator and loop decks at a 2.5 ps maximum step in place of 1.5 ps, the transistor run left -1.059 LSB of offset at tt and -1.240 LSB at ss, 125 C in reduced swing against the bound of 1 LSB (-0.935 and -0.857 at 1.5 ps), so neither point locked, and step_agreement read 23.27 % at tt and 28.32 % at tt in fallback (16.47 and 12.33 at 1.5 ps). At ff, -40 C every run of the whole deck stalled ("timestep too small") and ran again at 1.67 ps. The loop bench took 2836 s of CPU at tt against 3362 s, the dco bench 300 to 408 s against 430 to 634 s and the model bench 1630 s at tt against 2030 s, all with up to 19 runs on the eight cores. Cause: the step sets nearly every time point of these decks, but the ring's slowing grows as its square (0.015 % at 1.5 ps, 0.044 % at 2.5 ps and 0.064 % at 3 ps in the whole deck at tt over 12 ns, against the period extrapolated to a zero step from runs at 0.75 to 3 ps), and the offsets, which already sat at -0.86 to -0.94 LSB at 1.5 ps, moved by 0.12 and 0.38 LSB; which part of the deck moved them was not traced. The stalls that 1.5 ps avoids come back in the oscillator and whole decks at ff, -40 C and in the band runs at every corner. The retries cost their failed attempt and run at another step than the passes before them. Fix: none; the step stays at 1.5 ps. Run: scratch reruns of the loop bench's land deck at tt over 12 ns at 0.75, 1.5, 2, 2.5 and 3 ps, then a clean-clone ``.ci/run`` of the trial commit ad057cf, stopped after the loop bench's four main points had finished.

A shorter pre-roll leaves the loop more than an LSB off at tt and ss
   Symptom: two trials cut the loop bench's whole-deck passes for CI time, each with the band and trim code held on their lines by the preset wrapper (the logic in manual mode never steps them) and with the ring's states taken from the first pass in hold in place of a run of their own. With the mode written at the second edge after reset, the fine code at the third and the loop closed at the fourth, the closed run at tt never moved its fine code from 557, so ``locked`` read 0. With the writes one edge later and the loop closed at the fifth (a four-cycle pre-roll in place of five), the closed runs behaved as before, but ``transistor_offset_lsb`` read -1.149 at tt and -1.018 at ss, 125 C in reduced swing against the 1 LSB bound (-0.935 and -0.857 with the five-cycle pre-roll), so neither point locked. ff, -40 C locked (+0.244 LSB, step_error_pct 52.52 against 74.40). The bench took 3242 to 3500 s of CPU a corner with 11 runs on the eight cores, against 3512 s for the unchanged bench at tt beside 8 runs. Cause: the logic's registers stay in reset until its two-flop synchroniser releases them, so the first write they take is at the third edge, as the model bench's NDIV write already assumes. With one cycle less of pre-roll the whole deck's frequency at the closing edge has settled less, its drift over the first closed cycles grew (+0.50 LSB at the fourth period at tt against +0.31), and the offset measure, which already sat within 0.15 LSB of its bound, moved 0.16 to 0.21 LSB. Fix: none of the pre-roll cut is kept. The pre-roll keeps its four writes and five cycles, and the ring's states keep their own run. The third pass in hold, which moved the start by less than a time point at tt (ring nodes taken 9.006 periods further before and after it), runs only where the second pass leaves a long last move (next entry). Run: the loop bench at tt, ss, 125 C and ff, -40 C outside signoff on the working tree of each trial, beside the unchanged bench at tt. A third trial on commit e8a6eef left the trim code unwritten (the logic never takes the write at the second edge anyway, and the wrapper keeps the code on its lines), wrote the mode, fine code and band at the second to fourth edges and closed the loop at the fifth; its mode write came before the registers leave reset, as in the first trial, and its four loop runs were stopped after their passes in hold, before the closed cycles.

Without its third pass in hold the loop at ff, -40 C starts too late to recover
   Symptom: in the clean-clone CI of commit 0a0f87f, whose loop bench started the run proper from the state placed by the second pass in hold with no third pass, the transistor run at ff, -40 C started 8.46 ps late in place of 5.58 ps, so the 6 ps step left the divider late, the fitted run recovered +0.016 ps a cycle against the transistors' +0.507, and ``locked`` read 0 (lock_corners failed, and spur and step_agreement had no figure there). tt in both modes and ss, 125 C locked, with every figure at tt and ss the same as commit 41ca4f4's and tt in fallback starting at 4.22 ps in place of 5.71. Cause: the second pass at ff placed the divider at +108.0 ps, so the last move of the ring's nodes was 103 ps, and such a move lands within about 4 % of its size, 3.46 ps here. At tt, ss and tt in fallback the last move was 12 to 26 ps. Fix: the third pass in hold runs only where the last move exceeds 50 ps, and the run proper then starts from its place as before. The loop bench at ff, -40 C on the fix (commit cbee024) then ran the third pass, started at +5.58 ps and locked, with every figure as in commit 41ca4f4 (offset +0.073 LSB, step_error_pct 74.40 %, spur -45.50 dBc) and 2749 s of CPU alone on the machine. Run: the clean-clone CI of commit 0a0f87f, and the loop bench at ff, -40 C outside signoff on commit cbee024.

Band 31 fills no measuring window at ss, 125 C
   Symptom: the dco bench stopped in fallback at ss, 125 C with "frequency needs at least 2 rising crossings". Cause: every band was held 1.4 ns and measured over the last 1.2 ns of its hold, which spans two periods only above about 1.7 GHz, and band 31 at fine 0 runs at 1.57 GHz there. Fix: every hold is sized in periods of the frequency expected at its code, two periods more than the window at 90 % of that frequency, and every frequency is taken over the last three periods of its hold. The probe run, which comes before anything is measured, sizes its holds for 1.25 GHz. Run: the dco bench at ss, 125 C of commit f4529bf, then the dco bench at ss, 125 C with windows in periods, which read band 31 at 1.566 GHz in fallback.

The first period after a band change runs fast
   Symptom: in the dco bench at tt with windows in periods, band 7 at fine 0 read 4.0121 GHz when held after band 9, 0.29 % above the 4.0004 GHz it read after band 8 and above the trend of its neighbours, and band 16 read a span of 304 MHz between neighbours of 280 and 269 MHz. Cause: a hold of 4.4 periods can hold only four rising crossings, and then its three-period window starts at the first whole period after the change. After the change from band 9 to band 7 that period ran 0.7 % fast, the next 0.05 %. Fix: at least one whole period after the hold's first rising crossing is left out before the window, and each hold is sized for one period more. Run: the dco bench at tt, then again with the lead period, which read band 7 at 4.0008 GHz and band 16 at 283 MHz.

The probes missed a band at ff, -40 C
   Symptom: the dco bench failed in reduced swing at ff, -40 C because band 24, the last band it measured and meant as a margin, reached 3.297 GHz at fine 1023. Cause: the bands were chosen from probes at bands 31, 16, 8 and 0 with the fine span of band 0, and band 24 ran 1 % above the period interpolated between bands 16 and 31 while its fine span was 8.7 % against 8.1 % at band 0. Fix: a probe at band 24 as well, and the fine span taken at band 31, which only the slow edge of the range depends on. Run: the dco bench at ff, -40 C, before and after the fix.

A shunt conductance moves the oscillator
   Symptom: the loop deck ran the oscillator 16 MHz (0.4 %, about 55 LSB) above the frequency that the dco bench measured at the same code, so the tracking gear slipped from the start. Cause: ``.options rshunt=1e9``, added so that the divider's TSPC nodes have an operating point, loads the high-impedance outputs of the bias amplifiers and the replica's resistor ladder. Fix: a shunt of 1e12 ohm, which left the frequency unchanged to 20 kHz. Run: the dco deck at band 9, fine 583, tt, with each shunt.

Reset codes disturb the bias before the presets are written
   Symptom: in the pre-roll the divider period started 18 % long and settled over about 30 reference cycles. Cause: the logic drives its reset codes (band 16, fine 512) until the register writes land two edges after reset, and the replica loop and the DAC's output node recover with a time constant near 26 ns. Fix: FINE is written first, at the earliest edge. Run: loop bench pre-roll at tt, band 9, fine 583.

The tail cannot be held while the logic starts
   Symptom: nbias fell to 5 mV within 1 ns of the start of the loop deck and the ring stopped. Cause: d_cosim drives nothing until its first input event, and Verilator starts every register at zero, so dco_en read 0 and the asynchronous reset, taken from the synchronised reset, never saw an edge. Fix: the registers reset at once on rst_n as well as on the synchronised release, the bench pulls rst_n low 10 ps after the start, and the logic-to-circuit bridges start low, which the kit inverters turn into dco_en = 1. Run: loop bench pre-roll at tt with the oscillator's nodes saved.

The fallback line went high for the logic's first 18 ps
   Symptom: in the signoff run of commit 850a363 at ff, -40 C in reduced swing, the whole deck's frequency rose 1 % over its first three pre-roll cycles at band 16 (3.766 to 3.800 GHz, against a steady 3.763 GHz in the oscillator bench from the same state), and after the band write fell 48 MHz (140 LSB) over ten cycles, 5 MHz a cycle, so that the first hold pass read 144 LSB fast and the closed cycles ran away. sc_bias's integrating node and pref moved over the same cycles, and neither moved in the oscillator bench over 60 ns after the same band change. Cause: d_cosim drives every output low from time zero until its first output, 10 ps later, and the kit inverter on the fallback line turned that into fallback = 1 for about 18 ps (as it did trim = 15 and band 31), which switched sc_bias's second capacitor onto its integrating node; the 10 pF node and the two 15 ns sections of pref then took tens of cycles to come back. The bridge's undefined level, meant to keep the line low, never applies, because d_cosim starts its outputs at zero, not unknown. Fix: the fallback line reaches the circuit through a kit buffer with its logic level, so that it is low from the start. With the line held low for the first 40 ps the pre-roll ran flat at 3.763 GHz and the hold at band 14, fine 630, read 4.0079, 4.0023 and 4.0019 GHz over its first three cycles in place of 4.0553, 4.0514 and 4.0466 GHz. Run: scratch hold runs of the loop deck at ff, -40 C, band 14, fine 630, taken from the signoff run's hold deck, as it was, with the logic's output delay cut to 0.01 ps, and with the fallback line held low for 40 ps.

A run stalls at a reference edge after the current-mirror amplifier went in
   Symptom: in the clean-clone ``.ci/run`` of commit 564a2cb the dco bench at ss, 125 C stopped in reduced swing's probe run with "Timestep too small; time = 7.00056e-09 ... trouble with node ven#branch" at 1.5, 1.0 and 0.67 ps, at the reference's falling edge at 7 ns, so that point printed no figure. Rerun from its operating point with a 1.2 ps or 2 ps step, a tenfold abstol or gear integration, the same deck stalled within its first picosecond instead. Cause: not traced. The bench's decks had run clean at ss, 125 C with the single-stage amplifier, and the runner went back to the initial conditions only for a stall at the first time point. Fix: a run that stalls at every step down to its floor, wherever it stalls, runs once more from its initial conditions at its first step. That deck then ran its 24 ns from its initial conditions at 1.5 ps, and the bench read 57.45 % of overlap in reduced swing. Run: that CI run, scratch reruns of the saved deck, and ``python3 benches/dco.py --corner ss --temp 125`` on commit e02abc8, schematic.

A device's reason wrapped onto a parameter line
   Symptom: in the first clean-clone ``.ci/run`` of the current-mirror amplifier every bench stopped at its first deck with "unknown parameter (replica)" at the cells' load N3. Cause: xschem wraps some netlist lines of more than about 120 characters onto a continuation line (a 127-character line wrapped after a neighbouring reason was shortened, where it had not before), and the wrapped end of the device's reason, after the ``$``, became parameters. Fix: shorter reasons, and ``make netlist`` fails a netlist where a continuation line follows a line with a reason. Run: that CI run of commit 71be5bd, stopped, and ``make netlist`` with a reason made long on purpose.

Closed loop
-----------

The tracking gear holds phase only while the oscillator's frequency is within about KP = 4 LSB (about 1 MHz, 0.03 %) of the target, and its integral moves 1/16 LSB a cycle. The loop bench therefore needs the whole deck's bias settled to a few hundredths of a percent of frequency when the loop closes. These are the attempts so far.

First attempt: codes from the oscillator alone, a 12-cycle pre-roll, and the reference stepped where the loop closes
   Symptom: no lock, the divider ran to +880 ps and back. Cause: the whole deck ran 0.4 % fast (the 1 Gohm shunt, mended above), and the reference step of up to 2 ns disturbs sc_bias, which is clocked by the reference, so the oscillator moved by about 1 % for tens of cycles. Run: loop bench at tt, fallback 0, band 9, fine 583.

Second attempt: 40-cycle pre-rolls, the fine code corrected by the whole deck's frequency, and the reference grid moved from the start by the divider's measured response
   Symptom: no lock at tt in either mode. In reduced swing the loop closed 245 ps from lock in place of 25 ps and the divider drifted about 5 ps a cycle; in fallback it closed 31 ps from lock and drifted 1.5 ps a cycle, while the integral moved the code 9 LSB in 90 cycles. Cause: the divider follows 0.4 to 0.9 of a move of the reference grid, because the register writes and sc_bias's clock move with it, and the bias had not settled to 0.03 % within 40 cycles. Run: signoff run of commit 24e1197, loop bench at tt, ss and ff.

Third attempt: the fine code corrected until the whole deck is within one LSB, and 300 closed-loop cycles
   Symptom: no lock at tt in either mode. In reduced swing the loop closed 219 ps from lock, the code rose to 382 and then fell to 359 as the phase ran to -319 ps and turned; in fallback it closed 33 ps from lock and the phase ran to +332 ps while the code climbed from 475 to 497. Cause: after the start the whole deck's bias keeps moving by 17 to 22 LSB over hundreds of cycles, and moving the reference grid to place the edge moved the frequency by another 1 MHz, so the tracking gear meets an offset several times its KP and its integral needs hundreds of cycles. The slow mode has not been found; sc_bias, with 10 pF at its integrating node, is the suspect. Run: loop bench at tt in both modes on the commit that sets 300 closed-loop cycles.

The loop deck's first reference edge came 3 ns late
   Symptom: in a 48-cycle run of the whole deck in hold at tt, from the oscillator's settled state, sc_bias's integrating node rose from 352 to 363 mV in the first 6 ns, pref moved by 3.7 mV, and the whole deck ran 3 % slow at cycle 8 and was still 0.12 % slow at cycle 47. Cause: the oscillator's state is taken where its next reference edge is 1 ns away, but the loop deck's first edge came at 4 ns, so sc_bias went 3 ns without discharging its node while its current source kept charging it. Fix: the loop deck's first reference edge comes at 1 ns. Run: scratch hold run of the loop deck at band 8, fine 353.

Fourth attempt: the two runs of the loop proof, with the divider placed by the ring's state
   The loop bench now proves lock by a fitted settling run and ten transistor cycles started in lock. The transistor run starts the ring's nodes (ring, banks, converters, output buffer, divider and detector) from one run of the whole deck, taken some periods later than the bias's settled state, so that the divider moves against the reference without touching the reference's grid, which sc_bias is clocked by. These cases came up on the way, all at tt in reduced swing from band 8.

A ring state taken later moves the divider by ring periods, not by time
   Symptom: the ring's nodes were taken 1791 ps later to move the divider 1791 ps earlier, and the loop closed with the divider 517 ps late in place of 5 ps. Cause: the states run at the reset codes (band 16, about 3.3 GHz), while the divider edge that counts comes after the band write, at 4.0 GHz, so 1791 ps of the first run is 5.9 periods and moves the divider by 1.47 ns. Fix: the advance is counted in periods of clk_q in the states' run and turned into time at the target frequency. Run: scratch transistor run of the loop bench at tt, band 8, fine 355.

The fine correction moves the divider further than the oscillator's gain says
   Symptom: with the ring placed by periods, the loop closed with the divider 23.4 ps late where 5 ps was aimed, and 3.1 LSB of offset remained. Cause: the correction of 34 LSB is written four cycles before the loop closes, and the whole deck's response to it there is not the oscillator bench's settled gain (0.346 MHz a code at band 8): the divider moved 36 ps where 17.6 ps was predicted. Fix: a second pass in hold at the corrected code gives the whole deck's own gain and its divider move a code, and the run proper is placed and corrected by those. Run: the same, second transistor run. The second pass now runs at the ring's advanced state (below), so the divider's move a code is taken from the bench's gain again.

A reference phase step moves the oscillator through sc_bias
   Symptom: after the reference stepped 20 ps later at the third closed cycle, the divider's period grew a little more every cycle for seven cycles, to about 0.085 % (10 LSB) at the tenth, while every decision was late and the code stood at the loaded code plus KP. Cause: sc_bias is clocked by the reference, so a later edge leaves one longer period of charge on its integrating node, and the bias carries that into the tail current for tens of nanoseconds. It acts as a second path from the reference's phase to the oscillator's frequency, which the fitted model does not have. Fix: the step is 12 ps, the least that still gives a recovery of 5 ps over four cycles; the path itself is open, and step_agreement shows it. Run: the same, second transistor run. Those runs carried the fallback line's start glitch (above), whose drift began before the step and was of the same size. After its fix the loop bench at tt and ff, -40 C showed no such growth after the step, so the reference's path through sc_bias is not confirmed as the cause of this symptom. A scratch pair of hold runs of the whole deck at tt (band 8, fine 505, from the loop bench's second pass, 62 ns), one with the reference 12 ps later from its ninth edge, then measured the path: sc_bias's integrating node rose 21 uV at the step, pref rose 16 uV and nbias fell 17 uV more than in the run without the step over the next 24 ns, and the divider period grew by up to 0.5 ps (0.013 %, about 1.4 LSB) by the seventh period after the step, still growing, with the divider 1.8 ps behind the run without the step. A later reference thus slows the oscillator, in the direction of the recovery, by less than the tracking gear's proportional step of 4 LSB.

The reference spur misses at ff, -40 C in the closed cycles
   Symptom: the signoff run of commit 850a363 read -32.87 dBc at ff, -40 C against -35 dBc (-52.2 dBc at tt, -62.9 dBc at ss, 125 C), where the first loop's bench had read -35.15 dBc there out of lock. Cause: the spur is fitted to clkout's edges over the ten closed cycles, and at ff the divider ran from +24 to +168 ps in six cycles; the edge times then carry a frequency ramp that a straight-line trend does not remove, and part of it falls on the 250 MHz tone. That run was first put down to the 12 ps reference step, but its frequency had been falling 5 MHz a cycle since the band write, before the step: it was the fallback line's start glitch (above). Fix: the fallback line's kit buffer. The loop bench at ff, -40 C outside signoff on the commit of that fix read -35.58 dBc, with the divider steady near +20 ps after the step, 0.58 dB inside the limit. Run: the signoff run of commit 850a363 and the loop bench at ff, -40 C outside signoff on the commit of the fix.

The divider lands off its aim when the ring state is taken later
   Symptom: the transistor runs started 13.8 ps early at tt, 2.8 ps later than aimed at ss, 125 C and 30 ps late at ff, -40 C, where 5 ps late was aimed from the passes in hold. Cause: the ring's nodes are taken some periods later from a run at the reset codes (band 16), and the band write of the pre-roll then meets the ring at another point of its cycle, where the band change costs another phase. In a scratch pair at tt with the logic's output delay cut to 0.01 ps, so that no start glitch remained, the hold at fine 534 and the closed run's start kept their divider edges 7.411 band-16 periods apart, as placed, until the band write, and the closed run's divider came 15 ps earlier than placed after it. Fix: the second pass in hold runs at the corrected code from the ring's nodes taken where the first pass places the divider, so that it reads the place with the band write in it (-13.8 ps at tt, +35.0 ps at ff, as the closed runs had), and the run proper moves the advance by what is left (7.411 to 7.335 periods at tt, 12.353 to 12.471 at ff). The transistor runs then started +6.3 ps late at tt and +4.0 ps at ff. The second pass no longer gives the divider's move a code, which now holds the change of advance as well; the last correction uses the bench's gain over the time from the write to the closing edge, and it was 0 LSB at tt and at ff. Run: loop bench at tt, ss, 125 C and ff, -40 C outside signoff on the commit of the fallback line's fix, the scratch pair of runs from its decks at tt, and the loop bench at tt and ff, -40 C outside signoff on the commit of the fix.

The logic's reset drives reduced swing into a fallback start
   Symptom: in fallback at tt the whole deck in hold ran at 4.1125 GHz at fine 497 from the closing edge, 2.8 % (408 LSB) above the oscillator bench's 4.000 GHz at the same code. Cause: the logic resets fallback to 0 and the mode write lands at the second edge after reset, so for two reference edges sc_bias switched C1 alone, about 165 fC short on its 10 pF integrating node (16 mV), and the bias took some 150 ns to recover, against the four cycles of pre-roll. Fix, first step: sc_bias is the same in both modes (its second capacitor and switch are gone) and the fine DAC's mirror input halves in fallback (6 of its 12 fins go through a switch that is on in reduced swing only), which doubles every tail as before with pref unmoved; in a rerun of the hold deck with the bias lines saved, pref stayed within 0.1 mV through the reset. The whole deck then still ran 7.6 % fast at the closing edge (4.30 GHz at fine 424 against 4.00 GHz): the replica's swing ladder (933 kohm in fallback) and the swing comparator's 100 fF input filter make a 23 ns pole, so swref rose 76 mV in the two edges of reduced swing and was still 47 mV high 13 ns after the mode write. Two more steps were tried and are not kept: the ladder at a tenth of its resistance left the whole deck 1.5 % fast (4.0605 GHz at fine 431), and the comparator filters at 200 kohm and 10 fF as well left it 0.39 % fast (4.0158 GHz at fine 431), with swref settled 10 ns after the write but the replica's output and pbias still moving 20 ns after it; in that run's closed cycles the oscillator fell about 10 MHz, the divider ran 72 ps late by the tenth cycle, and the run failed. The same deck in reduced swing at tt read 1.86 LSB of offset left where the design without those steps read 0.89 LSB, from hold passes that agreed within 0.1 LSB, so the offset-left measure swings by about 1 LSB between runs. Fix, last step: the whole deck in fallback runs the logic through a second build of its co-simulation wrapper, whose fallback line is held high from time zero until the logic's own fallback output first rises at the mode write, as for a logic that left reset long before in fallback. The logic itself is the same, and the product's start from reset in reduced swing is unchanged; the start in lock that the transistor run stands for is a state that the product reaches only after calibration, which the co-simulation cannot carry over from one run to the next. Run: loop bench at tt in fallback outside signoff on the working tree at each step (band 10), the loop bench at tt in reduced swing with the last two steps, and scratch reruns of the hold decks with the bias lines saved.

The whole deck is still moving when the loop closes
   Symptom: with the fallback line held through the logic's reset (below), the transistor run in fallback at tt started 5.2 ps late with no decision of the wrong sign and two reversals, but read 1.29 LSB of offset left and judged one of five code steps the wrong way. Cause: after the pre-roll's writes (the fine code 90 LSB down at the third edge, the band from 16 to 10 at the fourth) the whole deck in hold at a constant code still moved by 0.8 to 1.5 MHz a cycle over the first cycles after the closing edge, and by about 1.4 MHz a cycle at ss, 125 C. The offset-left measure and the code-step check read that drift with the loop's own steps, which are 4 LSB (about 1.2 MHz). The step judged wrong was -1 LSB, and the first period that starts after it also starts 40 ps before the next step (+8 LSB), which it mostly reflects. Three changes were tried and are not kept. The swing comparator kept in the bias's settling deck: in scratch runs of the oscillator deck at ss, 125 C the comparator's first decisions had pulled swref about 0.7 mV low, which the swing ladder's 29 ns pole carried into every settled state (the frequency of a state held at its own code rose 1.17 MHz over 50 ns), and with the comparator in that deck a held state stayed within 0.13 MHz over 64 ns, a fine step of 165 codes came within 0.1 MHz of its end 20 ns after it, and the dco bench at tt read 2.1185 to 5.5215 GHz with 57.39 % of overlap in reduced swing and 2.2909 to 5.7919 GHz with 53.33 % in fallback, with band 8 moving -0.002 and +0.04 % over the run. But the loop bench at tt in reduced swing then read 1.78 LSB of offset left and a step error of 27.7 %, and no longer locked, while fallback read 4.02 LSB, so the offset left depends on the start state by more than its limit. Judging a code step on the period it lands in, when it lands within that period's first quarter, judged 0 of 6 wrong in the fallback run above but 1 of 6 in the fallback run with the comparator, where the oscillator answered a +7 LSB step only in the period after. Taking off each step the others' responses with the bench's one time constant judged 1 of 5 wrong at ss, 125 C as before: the response to the 166 LSB preset write is mostly fast, and a single exponential overstated its tail several times over. The next step is a start without the preset's step: the circuit seeing the preset band and fine code from time zero, as it sees the fallback line. Run: the loop bench outside signoff at tt in both modes, at ss, 125 C and at ff, -40 C on the working tree with and without the comparator in the settling deck, scratch runs of the oscillator deck at ss, 125 C over 66 ns from states settled each way, the dco bench at tt with the comparator in the settling deck, and the closed runs judged again from their waveforms.

The preset writes step the bias in the pre-roll
   Symptom: the whole deck moved by about 1 MHz a cycle after the pre-roll's writes (the entry above), so the offset left and the code-step check read drift. Cause: the bias was settled at the reset codes (band 16, fine 512), and the band and fine writes at the third and fourth edges stepped it a cycle before the loop closed. Fix: the co-simulation wrapper's preset build reads the band, fine code and mode from the register port's data (and the trim code from its address) while rst_n is low and drives them to the circuit from time zero, until the logic's own outputs reach them at the writes, and the oscillator is settled again at the run's codes before the whole deck starts (63 to 133 s of CPU). The offset left then read -0.09 LSB at tt, +0.36 LSB at ss, 125 C and -0.22 LSB in fallback at tt, every decision had the sign of the error, and both passes in hold agreed with the oscillator bench within 3 to 10 LSB. Run: loop bench outside signoff at tt in both modes and at ss, 125 C on the working tree before the closed cycles were lengthened.

Ten closed cycles cannot show three code steps
   Symptom: with the checks of the transistor run that must tell a loop correcting the wrong way (each code step in the sign of the decision two edges before it, at least three code steps and four decisions judged, and a recovery of at least half the fitted model's), the runs of the preset start failed at tt in both modes and at ss, 125 C with one code step judged, and the fitted run at ss did not recover. Cause: in the tracking gear the code steps only when the decision turns, and with two edges of latency the first turn after a 12 ps step came at the fifth closed cycle and the phase then took the rest of the ten cycles to come back (tt: from -11.8 ps at the fifth to -5.6 ps at the tenth, at 1.5 ps a cycle; ss: from -12.0 ps to -10.9 ps). Fix: the decisions of the two edges before the close, which make the first code step, are part of the record, and the run closes the loop for 18 cycles with a 6 ps step, which a cycle model of the tracking gear with the measured gains, time constants and two or three cycles of latency finds to give a third code step and a recovery of at least 5 ps at every corner. Run: the same runs, and the cycle model.

One-code steps are below the fitted response's resolution
   Symptom: with 18 closed cycles the transistor run at tt in fallback judged one of five code steps the wrong way against the whole deck's fitted response, a +1 LSB integral step that read -0.19 MHz where its own response was +0.31 MHz. Cause: the whole deck departs from the response fitted to its code steps (its gain with the oscillator's time constant) by up to 0.6 MHz (2 LSB) over the closed cycles, partly from the reference's path through sc_bias after the step. Fix: steps of fewer than KP = 4 codes stay in the fitted response but are judged only against the decision that made them. Run: the loop bench at tt in fallback outside signoff, judged again from its waveforms.

The step cycle's own decision does not end the recovery
   Symptom: at ff, -40 C the transistor run started 7.3 ps late and fell about 0.5 ps a cycle, so the 6 ps step landed the error at -0.13 ps, where the step cycle's decision was still late. The recovery, taken to the first decision that differed from the step cycle's, then ended one cycle after the step and read a falling phase. Fix: the recovery ends at the first decision after the step against the decision that the step calls for (early, for a reference stepped later), at ff the eighth closed cycle. Run: the loop bench at ff, -40 C outside signoff, judged again from its waveforms.

The transistors recover at half the fitted model's rate at ss
   Symptom: on the core with fallback segments the transistor run at ss, 125 C met every check but the recovery: 0.452 ps a cycle after the 6 ps step against the fitted model's 0.939, under the half that the pass needs. The same bench read 1.640 against 0.670 at ff, -40 C, 1.191 against 0.624 in fallback at tt and 1.295 against 1.103 at tt (step_error_pct 51.8, 144.7, 91.0 and 17.4). Cause: the whole deck's frequency drifts at a fixed code over the closed cycles, which the fitted model, held at the frequency of the two periods after the close, did not have. With the closed cycles' deck rerun with the loop held open at the run's code, the divider's clock moved by -270 ppm at ff, -40 C (-3.4 LSB, settled after about 50 ns) and by +135 ppm at ss, 125 C (+2.1 LSB and still rising at 93 ns), which makes the recovery faster at ff and slower at ss by about the differences above. The oscillator is settled in the oscillator's deck at the settling run's code, and the whole deck starts from that state at another code and with its own loads. The fine step's shape was a smaller part: settled_step finds a dead time of 0.93 ns and almost no pole at ff, 1.2 ns and a 0.7 ns pole at tt and about 1.8 ns and a 3.0 ns pole at ss, where the bench had taken one time constant of 0.95, 1.91 and 4.88 ns, and that change moved the fitted run's recovery at ff by less than 0.001 ps a cycle. Fix: the placement pass in hold runs on over the closed cycles, its drift against the two periods after the close drives a drift input of the fitted oscillator, and the fitted oscillator follows the fine code after the fitted dead time (four equal poles, since absdelay crashes the simulator's OSDI) and pole. Rerun from the saved decks with the drift of the open-loop runs, the fitted run read 0.475 against the transistors' 0.454 ps a cycle at ss (4.6 %) and 1.399 against 1.637 at ff (17.1 %). A transistor run that starts settled in the whole deck would remove the drift itself. On commit c4d903b, with the searched trim code, the bench at tt read locked 1 with 0.554 against 0.727 ps a cycle (23.75 %), while at ff, -40 C (drift -2.9 LSB) and ss, 125 C (+2.3 LSB) the offset check failed at -1.70 and -2.64 LSB, so the drift now fails the transistor run itself there. At ff the step landed at -0.07 ps and the recovery, taken over cycles 3 to 7 across a code step, read -0.265 against 0.731 ps a cycle. Run: the clean-clone signoff run of commit 0832f13 (loop bench at ss, 125 C, ff, -40 C and tt in both modes), judged again from its waveforms, and scratch reruns of its closed-cycle decks at ss and ff with the run bit of the closing write cleared.

The transistor run sat at the reset trim code
   Symptom: every transistor run started at trim code 8, while the model bench's comparator answers pick code 3 at ss, 125 C and code 9 at tt and at ff, -40 C in reduced swing (code 9 in fallback at tt). Cause: the preset word carried the logic's reset trim code. Fix: the loop bench measures the comparator's answers at its corner (``mahtix.trim``, the model bench's comparator run), runs the sequencer's search on them, settles the oscillator and measures it at that code, and presets and writes it for the whole deck. A trim that fails leaves the bench unlocked. Run: the model bench in the clean-clone signoff run of commit 0832f13.

The fine code loses two thirds of its gain at ss at the searched trim code
   Symptom: at ss, 125 C the trim search picks code 3 in reduced swing, and there the oscillator runs band 8 at 4.010 GHz at mid-scale (band 15 at 3.140 GHz, against 2.596 GHz at code 8), but the fine step from 384 to 640 reads 0.0909 MHz a code at the end of its holds, against 0.26 MHz at code 8. The step first jumps +25.6 MHz within a nanosecond, then swings to -17.0 MHz, and reaches +23.5 MHz with a pole of about 4 ns, so the 63 % time reads 0.37 ns while the fit gives a 4.34 ns pole after 3.10 ns of dead time. Cause: not found. The shape is that of the entry "The fine code acts slowly and first in the wrong direction", where the replica loop moved pbias slowly, and the bias at code 3 was not recorded. Fix: none yet. Run: the loop bench at ss, 125 C outside signoff on the commit that takes the searched trim code.

The settling run left gear 0 before its integral had rung down
   Symptom: the fitted settling run at tt in fallback started 77 LSB above the target at mid-scale, held gear 0 for 69 cycles, the pull-in time of the bench's schedule, and left it with the code at 364 where about 435 was needed and the divider 35 ps late; gears 1 and 2 then pulled the integral at half a code a cycle or less, the divider ran 600 ps late by the end, and the run read locked 0. The settling run at tt in fallback had locked on the commit before, 54 LSB below the target. Cause: the schedule gave gear 0 the pull-in time alone, while the integral then swings about its end value before the phase settles. A discrete model of gear 0 (KP 32, KI 2, two cycles of latency, 0.12 to 0.38 MHz a code, 60 ps of start error) came within 8 LSB and 50 ps of lock, and stayed there for 32 cycles, up to 26 cycles after the pull-in time, at residuals of 0 to 250 LSB of either sign. Fix: gear 0 runs 64 cycles more than the pull-in time. Run: loop bench at tt in fallback outside signoff on the working tree before the fix (fit 4.0235 GHz at band 10, 0.305 MHz a code).

The fitted loop does not lock from reset at ss
   Symptom: at ss, 125 C no run from reset in reduced swing asserted lock within 12 us at N = 13, 16 or 19, with the trim passing and cal_fail low, while fallback locked at all three ratios (7.721 us at worst) and tt and ff locked in both modes. Cause: the acquisition gear never hands over to gear 1. With the port reading STATUS over the run, band search found band 5 at N = 16 and band 11 at N = 13 by 2.67 us, and acquisition then settled into a limit cycle of 16 reference cycles, eight decisions one way and eight the other (the fine code at N = 16 ran 480 to 494 and 542 to 556). The sequencer leaves acquisition only after 32 cycles without a run of more than seven equal decisions, so it timed out after 1536 cycles at 8.82 us and searched the bands again, with the same end. The length of that cycle is set by the delay round the loop, two reference cycles of logic latency and the oscillator's answer to a fine step, which at ss in reduced swing has a time constant of 4.90 ns (a dead time of 1.78 ns and a pole of 3.28 ns when fitted over a step up and back), against 2.72 ns in fallback (1.07 and 1.32 ns), where the runs stay short enough. The model bench on commit 4723e2b traced the same course at all three ratios, with runs of 8 and 9 equal decisions at the end of each acquisition. Rerun with the time constant of the fitted oscillator alone changed, the same decks locked at all three ratios at 3.0 ns (5.165 us at worst), at N = 13 and 19 but not 16 at 3.5 ns, at N = 13 and 16 but not 19 at 4.0 ns, and at none at 4.5 ns. Fix: none in the logic or the bench. The oscillator's fine step in reduced swing at ss must settle with a time constant of 3.0 ns or less, which needs a faster replica loop. Run: the model bench's lock decks from a clean-clone signoff run at ss (commit 0832f13), rerun with the port reading STATUS and with the time constant changed.

The model bench's first NDIV write was dropped
   Symptom: once the model's divider followed the logic's NDIV lines, the runs from reset at N = 13 and 19 searched the same bands as at N = 16 (band 5 at ss, 125 C in reduced swing). Cause: the bench wrote NDIV at the second reference edge, where the register block still loads its reset values, because the synchronised release of reset comes at that edge. NDIV therefore stayed at its reset value of 16. The model before divided by a fixed parameter, so the lost write did not show. Fix: the bench writes NDIV at the third edge. Run: the model bench at ss, 125 C on commit c9ad94c, stopped after its lock runs in reduced swing.

Gear 0's run limit lay inside its own limit cycle at ss
   Symptom: with the faster replica loop the model bench's runs from reset at ss, 125 C in reduced swing locked at N = 13 and 16 (4.645 and 5.041 us), but at N = 19 band search picked band 1 and acquisition settled into a limit cycle with runs of 8 equal decisions, timed out at 8.81 us, searched again and ended the same way. Cause: the oscillator there still answers a fine step with a 63 % time of 3.35 ns, so the two cycles of logic latency and nearly one of the oscillator give gear 0 a limit cycle with runs of 8 to 9 equal decisions at every ratio, and the run limit of 7 lay inside it. Whether a run of 8 fell in the 32 cycles before a hand-over changed with the ratio. A run longer than the limit cycle is a slew, which the decision sum over 32 cycles also catches. Fix: gear 0 hands over with runs of up to 10 equal decisions. Rerun with the new logic, every run from reset locked in both modes at tt, ss and ff, at 4.913 us at worst in reduced swing (ss, N = 16) and 5.661 us in fallback (tt, N = 19), and the NDIV write relocked within 3.708 us. Run: the lock and relock decks of the model bench from the clean-clone signoff run of commit 99a3aaf, rerun with the logic's co-simulation library rebuilt, and the logic bench (40 cases, 0 failed) and reset test on the new logic.

The step left no error to recover from at ff, -40 C
   Symptom: in the clean-clone signoff run of commit 99a3aaf the transistor run at ff, -40 C met every check before the recovery (0 of 11 decisions and 0 of 3 code steps of the wrong sign, 0.06 LSB of offset left, two reversals), but the fitted model's run recovered 0.016 ps a cycle over cycles 3 to 7 and the bench printed locked = 0. Cause: the whole deck started 8.46 ps late, 3.5 ps past the 5 ps that the placement aims at, and the 6 ps step at the fourth cycle moved the divider from +7.2 to 0.0 ps. With no error left after the step, the recovery slope measures nothing in either run. At tt and ss the deck started 4.2 to 5.2 ps late and the runs recovered at 0.46 to 1.05 ps a cycle. Fix: a third pass in hold at the corrected code, from the ring's nodes placed by the second pass, reads where the divider lands, and the run proper takes the ring's nodes the few picoseconds further that are left. The third pass also runs on over the closed cycles for the drift, so the drift now comes from the run's own code and start. A move of the ring's nodes lands within about 4 % of its size (103 ps left 3.5 ps), and the last move takes the nearest time point of the ring's run, up to 0.75 ps off (half its 1.5 ps maximum step). The run at ff then started 5.58 ps late, the step left the divider 2.93 ps early, and the run passed with locked = 1 and a spur of -45.50 dBc. Run: loop bench at tt in both modes, ss, 125 C, ff, -40 C and tt with the wire loads doubled, outside signoff on commit dae7516.

The fitted model recovers from the step at ff more slowly than the transistors
   Symptom: with the start placed (above), the transistor run at ff, -40 C recovered at 1.331 ps a cycle over cycles 3 to 7 and the fitted model's run at 0.763 (step_error_pct 74.40), while tt read 16.47 % and ss 0.14 %. Cause: the phase of both runs agrees to 0.1 ps up to the first code step after the phase step (500 to 492 at the fifth cycle). That step then changed the transistors' phase slope by 3.55 and 3.13 ps a cycle over the next two cycles, against the 2.70 ps a cycle that the settled fine gain (0.3378 MHz a code) gives and the model's 2.29 and 2.88, so the transistors' decisions turned a cycle earlier. The step back from 492 to 500 changed the slope by about 2.7 ps a cycle, as the gain says. The down step's first answer is thus larger than the settled step, which the fitted dead time (0.71 ns) and pole (0.01 ns) cannot carry. The oscillator deck alone shows the same first answer. Stepped at band 15, trim 9 from 500 to 492, 500 and 492 again and from 500 to 508 and back, each code held 12 ns, it moved its phase in the first 4 ns after each step by -3.18 and -3.27 ps (500 to 492), +1.98 ps (492 to 500), +2.53 ps (500 to 508) and -2.93 ps (508 to 500), against 2.22 ps for the settled step after the fitted dead time, and the step from 500 to 492 dipped by about 8 MHz for half a nanosecond. The first answer thus depends on which binary lines of the fine DAC switch, which points at the DAC's switching onto its mirror node rather than at the whole deck's loads. Fix: none yet. Charge-balanced switches in the fine DAC, or a first answer by code step in the fitted oscillator measured at the corner, are the candidates. Run: loop bench at ff, -40 C outside signoff on commit dae7516, with the fitted run's phase read again from its waveforms, and scratch runs of the oscillator deck at ff, -40 C with those code steps (schematic).

The fitted model recovers from the step in fallback at tt more slowly than the transistors
   Symptom: in the clean-clone ``.ci/run`` of commit 564a2cb the loop bench at tt in fallback (trim 9, band 13) read step_error_pct 25.49 %: the transistors recovered at 1.326 ps a cycle and the fitted model at 1.057, with a fitted dead time of 0.75 ns and a pole of 0.01 ns. With the single-stage replica amplifier it had read 9.88 % (0.48 and 0.23 ns). Cause: two parts. The fine step that the fit reads (384 to 640 at band 13) answers about 15 % within 0.25 to 0.5 ns and then overshoots by 13 % at 1.3 ns, so a first-order fit to each period's frequency settles on a pure delay of 0.75 ns, where the step moves the phase as 0.48 ns of dead time and a 0.11 ns pole. And a step down in code answers earlier than a step up (0.18 against 0.60 ns of phase delay for four unary lines, and -3.36 against +3.58 ns for 688 to 684 and back, where bit 4 turns against bits 3 and 2), while the recovery starts with a step down (692 to 684). This is the DAC's recharge of the entry "A fine step recharges the DAC's elements". The fine gain is not the cause (0.355 MHz a code in the closed run against 0.357 fitted). Fix: none in the design yet. A trial that steps the fine code up and back and fits the dead time and pole to the ring's phase over both steps read 0.22 and 0.08 ns and 10.99 % in fallback at tt, with every transistor figure repeated, but it has not been run in reduced swing or at ss and ff, so it is not in the design (attempt 1). The current-steering DAC of the entries on the DAC step would remove the cause. With the AC-coupled converters (clean-clone ``.ci/run`` of commit 734b569) the same fit still read 0.75 and 0.01 ns in fallback at tt, but the transistors recovered at 0.844 and the model at 0.948 ps a cycle, 10.92 %, while reduced swing read 32.49 % at ss, 125 C (9.40 % before) and 60.43 % at ff, -40 C (45.45 % before): the figure moves with the codes the loop passes after the phase step. The phase fit of the trial was then judged on the circuit of that CI at all four points without rerunning the whole deck, since the transistor cycles do not depend on the fit: each fine step was rerun with its step back (its first 34 ns matched the CI's edges exactly), and the fitted step run was rerun from the CI's own drift pass, start and codes, which repeated the CI's figures exactly with the old fit. The phase fit shortened every dead time (0.862 to 0.730 ns at tt, 0.755 to 0.228 ns in fallback at tt, 1.515 to 1.475 ns at ss, 0.714 to 0.127 ns at ff) and read 23.44 % at tt, 23.16 % in fallback at tt, 35.40 % at ss and 25.00 % at ff, against 12.00, 10.92, 32.49 and 60.43 %. It is left out (attempt 2). Fitted to the step down alone, the phase gave almost no dead time (0.000 ns at ff, 0.061 ns in fallback at tt) where the frequency fit of the same edges gave 0.510 and 0.569 ns, which is not traced. Run: that CI run, the loop bench at tt in fallback on commit bb63967 and with the trial, the clean-clone ``.ci/run`` of commit 734b569, scratch reruns of its fine steps and fitted step runs with each fit, and a scratch deck of small fine steps at band 13 (schematic and model).

The fitted model recovers faster than the transistors at ss, 125 C since the converters are AC-coupled
   Symptom: with the converters AC-coupled into self-biased inverters, step_error_pct at ss, 125 C in reduced swing rose from 9.40 % to 32.49 % (clean-clone ``.ci/run`` of commits 734b569, 8fdd71a and 51d49aa, figures identical): the fitted model recovers at 0.709 ps a cycle and the transistors at 0.479, with a fitted pole of 2.05 ns after 1.52 ns of dead time. Cause: not traced. A deck of one converter at ss, 125 C, driven by a 4 GHz differential sine of 93 mV on a 0.585 V common level, shows one candidate. A 5 mV step of the common level moved the AC-coupled converter's rising edges 3.4 ps early, decaying with about 0.6 ns, where the earlier converter moved them 2.6 ps and held them there. Each self-biased inverter sees one ring node alone, so a change of the ring's common level during the fit's 128-code steps reaches clk_i and clk_q as a phase transient. Weak cross-coupled inverters between the two inverters' outputs halved that transient (1.5 ps) in the same deck. In the loop bench's own fine-step deck at ss, 125 C (band 8, 256 codes up at 18 ns) rerun with the ring's nodes saved, the ring's swing rose from 92.0 to 103.2 mV within 0.7 ns and was back to 93.6 mV 4.7 ns after the step, its common level fell 2.6 mV, its period first rose from 252.47 to 253.13 ps before falling to 247.2 ps, and the I converter's delay from the ring's differential crossing to clk_i fell from 41.49 to 39.35 ps and came back over about 4 ns. So the replica's slow answer to the step slows the ring first, and the converter's delay moves about 2 ps with the swing; which of the two the fitted dead time and pole follow has not been traced, and neither converter variant has been run in the loop. Fix: none yet. Run: the loop bench in those CI runs, its fine-step deck rerun from the CI run of commit 51d49aa with the ring's nodes saved, and the scratch converter decks, schematic.

The clean-clone CI run takes 104 minutes
   Symptom: ``.ci/run`` on a clean clone of commit 29767b7 took 6246 s against 60 minutes, where the run of 99a3aaf had taken 4764 s. Cause: the loop bench's run with the wire loads doubled is the last bench that signoff starts, about 53 minutes in, and it then runs alone for its 3000 s or so. Its third pass in hold adds 7.25 reference cycles of the whole deck, about 250 s, to every loop run, the flow bench adds 11 minutes of one core, and up to three scratch simulations ran beside CI for about 40 minutes. The pd_mismatch bench's cut saved 250 s a run. Fix: none yet. The loop bench's drift pass and closed run can run side by side once a short third pass has placed the divider, and its trim can follow the sequencer's search in place of all 16 codes. Run: the clean-clone CI run of commit 29767b7.

The searched trim codes alone read a toggling code differently at ss
   Symptom: a scratch check ran the sequencer's trim search with one comparator run for each code it tries, in place of the 16-code table, at the loop bench's five points. It picked the table's code (9) at tt in both modes, at ff, -40 C and at tt with the wire loads doubled, but code 6 where the table gives 5 at ss, 125 C. Cause: at ss the replica's swing sits on the comparator's threshold at code 5, which the table read as 1, 0, 1 over its last three cycles and the single run as 0, 1, 0, so the last answer differs. At tt code 8 toggles the same way and both read 0. Fix: the loop bench keeps the full table, so that the trim code and every figure at ss stay as they were. Run: scratch comparator runs at the five points (schematic) on commit ffe5c41.

The clean-clone CI run still takes 84 minutes
   Symptom: with the loop and model benches' independent runs side by side, ``.ci/run`` on a clean clone of commit e62564a took 5056 s, against 6246 s for commit 29767b7 and the 60 minutes aimed at, with no other simulation on the machine. Cause: the signoff run starts the benches in the order of the specification's rows, so the nine dco runs, the detector and the model bench go first, the four loop runs start about 20 minutes in and the loop run with the doubled wire loads about 50 minutes in. That run then took about 35 minutes, the last 15 of them alone on the machine with six of the eight cores idle. A loop run takes 3390 to 3681 s of CPU, and the runs at the four points took about 55 minutes of wall time with the machine full. Fix: none yet. The loop bench's CPU is the lever: its five runs are over half of the run's CPU. Run: the clean-clone CI run of commit e62564a. The benches of that run took about 540 minutes of one core in all (loop 287, model 104, dco 102, pd_mismatch 39, flow 11), so eight cores need 68 minutes even with no gap between runs, and the benches' CPU must fall by about a third before the order of the runs matters. Measured since and not taken: ngspice's own threads gave waves identical to the last digit on the first 6 ns of the loop deck's first pass in hold at tt at 1 and 4 threads, but only 1.56 times the speed for 2.4 times the CPU, so they would slow the run while every core is busy; KLU in place of Sparse took 46.9 s of CPU against 42.8 s on the same deck. Delaying the reference to place the divider would save two of the three passes in hold, but a late first reference edge disturbs sc_bias for tens of cycles ("The loop deck's first reference edge came 3 ns late"), so the ring's nodes still place it. Run: scratch reruns of that CI run's hold deck at tt with each setting, and the cpu_s lines of its benches.

The clean-clone CI run takes 132 minutes
   Symptom: ``.ci/run`` on a clean clone of commit 734b569 took 7911 s and 53871 s of CPU, with a sign-off span of 130.3 minutes, where the run of commit bb63967 had taken 4067 s and 29421 s, and the CI run of commit 3905fec did not finish within its 7200 s. Cause: not the converters. The whole deck of the loop bench took 40 to 45 s of CPU a reference cycle against 29 to 30 s on commit 564a2cb, and the dco bench 1012 to 1487 s a point against 623 to 848 s, which first pointed at the AC-coupled converters. But under callgrind a 0.6 ns run of the dco bench's ring deck at tt executed 13.790 and 13.766 billion instructions with the old and the new converter, and the same 3 ns run took 10.1 to 16.0 s of CPU in four runs of either deck on this machine, so the CPU seconds of one run move by half with the machine's load and the converters cost nothing that was measured. What the CI run does show: the swing comparator's transient table took 190 to 350 s of CPU a mode in every dco, loop and model run, about 134 of the run's 891 CPU-minutes; the loop bench's passes in hold took about 1.9 times their CPU in wall time (709 s for 376 s at tt), because the model and dco_mismatch benches' side-by-side runs loaded the eight cores far past eight; the dco_mismatch bench, which now searches each seed's trim and runs its ring at three bands in both modes, took 2498 to 2659 s a corner against about 600 s; and the model bench's band run took 715 s of CPU a mode at ss. signoff starts runs in the order of the specification's rows, so the loop runs at ss, 125 C and ff, -40 C started 58 minutes in, and the faults ran after them. Fix: every bench reads the trim table from operating points and comparator copies, which read the same table as the transient at all 24 points and modes of the dco bench (``doc/trim_check.rst``); the loop bench's third pass in hold ends at the closing edge and its drift pass covers 14 closed cycles in place of 19; and the model bench sizes its band holds from the dco bench's probe run (a 24 ns probe and 112 to 132 ns of ring in place of 196 ns). The loop bench's second pass in hold also ends at the closing edge where the code moves by fewer than four LSB from the first, so that it measures no gain: rerun to that end from the CI of commit 893d8fc, its deck at tt placed the divider at -61.63 ps as the full pass had, to the femtosecond, and the codes there, 495, 478 and 685 at tt, ss, 125 C and tt in fallback, were the first pass's, so those runs are unchanged; the run at ff, -40 C, whose code moved by four, keeps the full pass. On the loop bench at tt these left every figure as it was and took 3795 s of CPU against 4706 s, and the model bench at ss 2345 s against 3612 s, with lock and jitter figures within 0.04 us and 0.2 ps. Tried and left out: running the dco_mismatch, model, pd_mismatch and dac benches at nice 10, below the loop bench. With eight runs at once the niced runs then held their places longer, and 41 minutes into the clean-clone CI of commit eed815e, when it was stopped, the loop runs at ss and ff had not started. Starting three runs a core as well (``signoff run -j 24``, commit 893d8fc) started every loop run at once, but with about 30 ngspice processes on the eight cores each run's CPU rose: the dco bench took 913 to 1248 s a point against 653 to 961 s in the stopped run, 71 minutes in no mismatch seed had run, and the loop bench's fitted settling run at ff, -40 C, which collapsed its step twice and ran at 1.11 ps, ran out of its 21.5-minute time-out, so ``locked`` read 0 there while every transistor check passed; that wall-clock guard, which only stops a hung run, is now 0.2 minutes a cycle in place of 0.05. Measured since and not taken: the kit's BSIM-CMG source compiled here by OpenVAF at its highest optimisation for a generic, an x86-64-v2, an x86-64-v3 or this machine's own processor ran the first 2 ns of the loop bench's first pass in hold at tt in 27.5 to 37.2 s of CPU against 31.9 to 38.0 s for the kit's build, run two and five at a time side by side, a difference inside the spread of repeated runs, with the same waves as the kit's for the generic build, so the kit's build stays. Eight copies of that deck at once took 34.5 to 38.8 s each against 36.0 s for one alone, so a run's CPU grows only where more processes than cores run, as with the model and dco_mismatch benches' side-by-side runs. The loop runs' other figures were those of commit 734b569: step_error_pct 12.00, 10.92 and 32.49 % at tt, tt in fallback and ss, 125 C, and 60.43 % at ff, and spur -50.24, -52.90 and -57.41 dBc, for 5194 to 6430 s of CPU a run. Run: that CI run and its ``make ci-time`` table, callgrind and timed scratch runs of the ring deck with each converter, ``make trim-check``, the dco bench at tt, the loop bench at tt and the model bench at ss outside signoff, and the clean-clone CI runs of commits eed815e (stopped) and 893d8fc.

The clean-clone CI run still takes 124 minutes
   Symptom: ``.ci/run`` on a clean clone of commit 8fdd71a, which carries every cut of the entry above, took 7445 s and 50497 s of CPU, with a sign-off span of 122.4 minutes, and ended SIGNOFF OPEN with every figure of the loop, dco, dco_mismatch, pd_mismatch and dac benches that the run of commit 734b569 printed. The dco points took 11.5 to 15.2 minutes of CPU each (16.9 to 24.8 minutes in the run of commit 734b569), but the four loop runs took 78 to 98 minutes of CPU and 70 to 78 minutes of wall time, starting 21 to 40 minutes in, and ended 98 to 112 minutes in; the faults then took 10.4 minutes. Cause: the benches' own side-by-side threads. From 15 to 83 minutes in, the load average read 10 to 17 on the 8 cores (every ten minutes or so): each model run's two mode threads, with the jitter runs at ss, each dco_mismatch run's two seed workers, the loop runs' drift passes and fitted settling runs beside their main chains, and from 51 minutes the flow's four threads with the later dco, pd_mismatch and dac runs. Counted from the run folders' file times, 12 to 18 ngspice runs went at once from 20 to 50 minutes in: up to 10 of the model runs (each runs four lock runs at once, and the jitter runs at ss), 6 of dco_mismatch's seed workers and up to 5 of the loop runs; and 9 to 11 from 55 to 80 minutes, 6 or 7 of them the loop runs with the later dco, pd_mismatch and dac runs, besides the flow's threads. Eight copies of one deck at once took about the CPU of one alone (entry above), which pointed at more processes than cores for the loop runs' extra CPU, 78 to 98 minutes against 63 at tt outside signoff. A later scratch test does not bear that out (next entry). The runs ahead of the loop runs in the limits file now end 12 to 56 minutes in, so the loop runs' start is no longer what sets the span. Fix: none in this run. The benches' summed CPU, 834 minutes, needs 104 minutes of 8 cores with no gap, so both the CPU and the threads must fall: the loop bench's drift pass and fitted settling run (about 19 and 8 minutes of CPU a run beside the main chain), the dco_mismatch bench's 30 seeds in both modes (42 to 46 minutes a corner) and the model bench's jitter runs at ss (51 minutes in all there) are the largest, and a priority below the loop runs for the runs that signoff starts after them (the flow, the dco and pd_mismatch runs with doubled wire loads, and the dac runs) would give the loop chains their cores without delaying their start, as the lower priority of commit eed815e did for the runs before them; those runs' wall-clock time-outs would have to allow for it. Run: the clean-clone CI run of commit 8fdd71a and its ``make ci-time`` table (``doc/datasheet.rst``), with the load average read during it and the ngspice runs counted from its run folders.

A pool of cores with the loop runs first does not shorten CI
   Symptom: commit 51d49aa started every sign-off run at once (``signoff run -j 64``) and gave each ngspice run one of eight slots held in locked files, the loop bench's runs first, the model and dco_mismatch benches' next and the others last, with every bench's time-out at 110 minutes. On a clean clone it took 7416 s, with a sign-off span of 121.7 minutes against 122.4, and ended SIGNOFF FAIL: the pd_mismatch runs at ss ran out of their 110 minutes, so row wire2x_pd_offset had no value and fault detector_tail_one_fin could not be judged. The loop runs started at once and ended 60 to 70 minutes in with every figure of the run of commit 8fdd71a, but the dco, pd_mismatch and dac runs got cores only after them and ended 72 to 110 minutes in. Cause: the benches' CPU, not their order. The runs took 885 CPU-minutes, against 834 in the run of commit 8fdd71a, which needs 111 minutes of the eight cores with no gap, and the faults start only when every run has ended. A 3 ns ring deck took 11.6 s of CPU alone and 13.7 to 14.2 s a copy with 8, 16 or 24 copies at once, so a run costs about a fifth more with the eight cores busy whatever the number of processes beyond eight. Fix: none; the pool is left out (commit 34aa89b). The CPU must fall by about a fifth: the largest parts are the loop bench's 349 CPU-minutes (the whole deck's 520 BSIM-CMG devices at 3.2 Newton iterations a 1.5 ps time point, 85 % of it in device evaluation), the dco bench's 172, the dco_mismatch bench's 148, of which its ring runs take 92, and the model bench's 118. Measured since and not taken: the dco bench at tt, 25 C, three copies side by side on the idle machine, took 947 s of CPU at its 1.5 ps step, 763 s at 2.0 ps and 798 s at 2.5 ps, where its probe and span runs stalled and stepped down, and its range and overlap figures moved by at most 0.06 % and 0.03 points (6.3616 against 6.3636 GHz at the top in reduced swing). The loop bench's first pass in hold at tt, rerun from the CI run of commit 51d49aa, took 305 s of CPU at 2.0 ps against 398 s at 1.5 ps, but its divider fell behind by 0.47 ps a reference period, about 120 ppm or 1.3 LSB of frequency at 0.38 MHz an LSB, against the loop's 1 LSB bound on the offset. Run: the clean-clone CI run of commit 51d49aa and its ``make ci-time`` table, scratch copies of the loop bench's ring deck, a profile of its first pass in hold at tt (``rusage all``), the dco bench at tt with each step, and that pass in hold at each step.

The loop runs end last because every run shares the cores alike
   Symptom: in the clean-clone CI runs of commits 8fdd71a and 51d49aa the benches took 834 and 885 minutes of CPU, and the loop runs, whose chains of ngspice runs take about 55 minutes of CPU each, started 21 to 40 minutes in behind the dco, dco_mismatch, pd_mismatch and model runs ahead of them in the limits file, ran 70 to 78 minutes beside them and ended last; from 83 minutes on only the four loop runs went on. A model of the run that shares the eight cores among the runs in proportion to their threads, fitted to that run's 112-minute span, gives 105 to 111 minutes with a fifth less CPU in the other benches, since the loop runs still end last, and 90 to 100 minutes where the loop runs take the cores first. Cause: the benches' CPU, and the loop runs' place at the end. Fix: four cuts and an order. (1) The runs that read frequencies from held codes alone, the dco bench's probe and span, the model bench's bands and fine step and the dco_mismatch bench's rings and nominal band search, run at a 2.0 ps step in place of 1.5 ps (``dco.SPAN_STEP_S``); the loop bench keeps 1.5 ps. Outside signoff the dco bench took 656 s of CPU against 839 s at ss, 125 C and 853 s against 1100 s at ff, -40 C, with its figures within 0.08 % and its overlaps within 0.14 points; the dco_mismatch bench at ff, -40 C took 2404 s against 3081 s, with quadrature at 5.792 ps against 5.802 ps and carry unchanged at 17.107 LSB; the model bench's band run at ss, 125 C took 437 and 451 s against 637 and 620 s, and its lock times moved by up to 0.30 us (5.433 against 5.129 us in fallback at N = 19, against 8 us). (2) The loop bench's third pass in hold was a separate run of the drift pass's first 5.25 reference periods: in the CI run of commit 51d49aa at tt the two gave the same time points and waves but the last. The drift pass now stops there on its way (ngspice's ``stop when``), writes its waves so far, and goes on (``resume``), and the chain reads the third pass from them, so it no longer runs: rerun at tt, the waves so far matched that CI run's third pass in every time point and value but the last, and the divider read +2.0 ps as there. (3) The fitted settling run starts at 1.67 ps, to which it collapsed from 2.5 ps at tt in both modes and at ff, -40 C after about 800 s of CPU in all; rerun at tt and ff it read the same errors and codes as that CI run. (4) ``.ci/run`` starts a quarter more sign-off runs than cores (10 on this machine), so that the loop runs start as the detector's short runs end, and every bench but the loop bench runs at nice 10, with time-outs of 110 minutes a bench and 90 minutes an ngspice run, which only stop a hung run. Run: the dco bench at ss, 125 C and ff, -40 C, the dco_mismatch bench at ff, -40 C and the model bench at ss, 125 C outside signoff, the loop bench at tt in both modes and at ff, -40 C outside signoff, and the run-time tables of the CI runs of commits 8fdd71a and 51d49aa.

Jitter
------

The jitter bench read less than half of the fine gain at ss
   Symptom: the jitter bench held each fine code 6 ns and read the last 3 ns, and on commit dc36c16 it gave 0.107 MHz a code in reduced swing and 0.098 MHz in fallback at ss, 125 C, where the loop bench reads 0.251 MHz a code over 16 ns holds. The loop model then took the tracking gear's step as 0.46 ps a reference cycle, not about 1.0 ps, and the estimate came to 49.0 ps in reduced swing. Cause: at ss the ring answers a fine step in reduced swing after a dead time of 1.44 ns with a time constant of 3.34 ns, so a 6 ns hold ends well before the frequency settles. Even a 10 ns hold read 0.2077 MHz a code at its end. Fix: the bench holds each code 10 ns and fits the settled step with its dead time, time constant and a linear drift (``settled_step``), and the loop model's fine path carries that dead time and pole. Run: ``make jitter JITTER_WORKERS=1`` at ss on commit 2269300 (estimate from device noise, schematic), which read 0.2666 MHz a code in reduced swing and 0.1247 MHz in fallback, where the step settles in a few nanoseconds with no dead time.

The oscillator's random jitter is many times its budget at ss
   Symptom: at ss, 125 C, band 2, fine 611, the locked loop's random jitter from 100 kHz to 100 MHz is estimated at 45.4 ps in reduced swing and 29.0 ps in fallback, against 5.0 and 4.0 ps, and the DCO's part alone at 45.4 and 29.0 ps against its 2.5 ps. Cause: two effects add. First, the noise on pbias (147 nV/rtHz at 1 MHz in reduced swing, flat to about 30 MHz) drives all eight loads together, and the ring turns that common current into frequency through the DC term of its impulse sensitivity function; alone it gives 22.2 ps in the loop. Most of that noise is the thermal noise of the replica's resistor ladders, 160 to 400 kohm each: with them made noiseless in a scratch rerun of the reduced-swing noise deck, pbias carried 41 nV/rtHz at 1 MHz and the eight nodes' summed current 0.46 nA/rtHz in place of 1.69 nA/rtHz. Second, at ss the fine gain is 0.116 MHz a code, so the tracking gear's proportional step of 4 codes moves the divider 0.46 ps a reference cycle, less than the ring's own white random walk of about 1.6 ps a reference cycle (0.40 ps of cycle jitter over 16 periods), and the bang-bang loop cannot follow the oscillator (its detector sees 66 ps rms). The white noise of the delay cells alone gives 4.8 ps through the loop, and the last-passage correction is below 0.01 % at the ring's noise ratio of 0.0045. Fix: none yet. The replica's ladder noise on pbias and the fine gain at ss are to be set from this estimate when the ring and its bias are resized. Run: ``make jitter`` at ss on the schematic (estimate from device noise). The fine gain of 0.116 MHz a code was in part the bench's misreading (the entry above). With the settled gain, the fine path's delay in the loop model and the circuits of commit 2269300, the estimate at KP = 4 is 22.2 ps in reduced swing and 34.3 ps in fallback, with the slow noise through the ISF still the largest source and pbias carrying 142.6 nV/rtHz at 1 MHz.

The bias chain sets the random jitter at ss
   Symptom: with every block's device noise in the estimate, the random jitter at ss, 125 C is 157.6 ps in reduced swing and 107.4 ps in fallback at KP = 4, against 5.0 and 4.0 ps and the 8.55 and 5.11 ps printed before, and the loop's bandwidth read from the in-loop curve falls to 0.09 MHz in reduced swing. Cause: sc_bias puts 77 nV/rtHz on pref at 1 MHz, and the oscillator moves -0.31 % per mV of pref as the fine DAC and the replica answer it, about -63 dBc/Hz at 1 MHz (79.3 ps alone in the loop). With pref held, the fine DAC's and the replica's own noise on pbias and nbias still gives 49.2 ps. The walk of the phase is then faster than the tracking gear's 1.13 ps a reference cycle, so the bang-bang loop slews and its jitter grows faster than the sources' root sum of squares. The earlier estimate held pref with an ideal source and saw nbias and pbias only through the ring's node currents, where a tail change that the replica answers nets to almost zero, and it drew every record with one seed. Fix: none yet. The bias chain must be made about 30 dB quieter (no resistor in series with pref outside the amplifier's loop, a low-resistance vref ladder, a slow filter with a bypass during the bias wait, and the replica's own noise on pbias). Run: ``make jitter`` at ss on commit eab6925 (estimate from device noise, schematic).

The divider's noise analysis found no operating point
   Symptom: ``.noise`` of the TSPC divider at its switching point stopped without an operating point. Cause: its dynamic nodes reach an operating point only by source stepping, which the noise analysis does not repeat. Fix: the bench finds the point with ``op`` first and starts the noise analysis from it through ``.nodeset``. Run: scratch divider noise deck at ss, 125 C (schematic).

The detector's input sweep stalls past its trip point
   Symptom: with the reference high, the DC sweep of the detector's divider input stalled at 0.377 V, 0.57 of the supply, with the time step too small at ``xbbpd.divb``. Fix: the sweep runs from 0.4 to 0.55 of the supply around the trip point (0.338 V at ss), checked at ss alone. Run: scratch detector noise deck at ss, 125 C (schematic).

