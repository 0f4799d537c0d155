# Supply ripple at the ring

The ripple bench (benches/ripple.py, a command bench run by `make ripple`) puts 10 mV peak tones
on VDD and reads the ring's own frequency deviation in the lowest band (B0) and the highest
band (B0 to B7), both at DAC code 128, through the real bias, DAC, regulators and buffers.
Both rings run at once, each on its own regulator and buffer, from one bias and one DAC. The
DAC then drives two regulator inputs where the product has one, which at tt raised VREF's
ripple at 200 MHz by about 5 % and the figure by about 4 %, so the figure errs high. Kit
inverters on the rippled VDD drive the static band and code inputs, as the logic does. They
are the kit's schematic netlist (INVx1_ASAP7_75t_R from asap7sc7p5t_28_R.cdl) converted to
BSIM-CMG instances, since the extracted views stalled Newton at a 4 ps step.

The row's figure dev_max_pct is the largest fitted deviation over both bands and every
tone. It is read at the buffer's drive node, the output of its VREG-domain input stage. The
same fit at CKOUT gives ckout_dev_max_pct, printed beside it, which adds the VDD-domain
buffer's delay modulation and counts in supply-induced jitter.

## Tones

Eleven tones at the odd multiples of 200/21 MHz run together in one window of 105 ns, which
holds exactly one period of the lowest. Every second-order product of two odd multiples
(a sum, a difference or a double) is an even multiple, so it falls between two tones and
leaves their fits alone.

| multiple | 1 | 3 | 5 | 7 | 9 | 11 | 13 | 15 | 17 | 19 | 21 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MHz | 9.52 | 28.6 | 47.6 | 66.7 | 85.7 | 104.8 | 123.8 | 142.9 | 161.9 | 181.0 | 200 |

The specification names at least 10, 20, 50, 100, 150 and 200 MHz. The set holds 200 MHz
exactly and a tone within 5 % of 10, 50 and 100 MHz, and it places one every 19 MHz in
between, so 20 MHz lies between 9.5 and 28.6 MHz and 150 MHz between 142.9 and 161.9 MHz.
No set can hold both 10 and 20 MHz, because 10 + 10 = 20. The deviation rises smoothly with
the frequency in every run (table below), so a tone every 19 MHz follows it closely.

The tones' phases keep their sum within 34.5 mV of VDD, 3.45 times one tone's 10 mV, where
Schroeder's phases reach 45 mV and tones in phase 110 mV. The sum starts at one of its
zero crossings, so the supply stays continuous.

Each run also carries the 200 MHz tone alone, in a segment of its own before the window. The
two readings at 200 MHz must agree within the fit's resolution (0.0083 %), or the run is an
error. They agree to 0.0008 % or better in every run below (0.0007 % at ss, 0 °C, wire 2),
so the other tones of the window, with 3.45 times the peak, do not move the ring's reading.

| segment | time | read |
|---|---|---|
| start, no ripple | 0 to 3 ns | |
| 200 MHz alone, four periods | 3 to 23 ns | 8 to 23 ns |
| all eleven tones | 23 to 131 ns | 26 to 131 ns |

## Fit

Rising and falling crossings of the drive node through half of VREG (and of CKOUT through
half of VDD) are refined on a cubic through four samples. The period-by-period frequencies
of both edges are fitted together with an offset, a drift and a sine at each tone of the
segment, and each tone's deviation is its amplitude over the offset. A tone whose amplitude
has a standard error above 0.0083 % gives no figure, since three standard errors must stay
within half of the 0.05 % limit. The standard error is taken from the residual averaged over
tenths of the tone's period, which leaves the simulator's fast period pattern out and keeps
slow noise in.

## Largest step

With a fixed largest step the simulator's period error repeats with the phase of the step
against the cycle. Its m-th harmonic is sampled once a ring period and shows up in the
periods at |m / (h f) − n| f, for step h, ring frequency f and the nearest integer n. If one
of these folds lies within a bin (1 / window, 9.5 MHz in the window and 67 MHz for the
single tone) of a tone, the pattern passes for ripple. With a fixed 4 ps step that would
happen at about half of the conditions.

So the bench first runs both rings for 7 ns without ripple at the corner's largest step and
reads their frequencies from 3 to 7 ns. It then takes, from 251 steps down to 1.25 % below
that one, the step whose first four harmonics in both bands clear every tone by the most
bins, the larger step on a tie. The steps are 3.95 to 4.00 ps in 0.2 fs at tt and ss, and
1.975 to 2.00 ps in 0.1 fs at ff, where a step near 4 ps stalled Newton at 0 °C and wire 1
(failure notes of the ripple bench). The search stays close to its largest step because the
ring's frequency depends on the step itself (4.4593 GHz at 4 ps and 4.4631 GHz at 2 ps at
tt), and folds must be placed to a few tens of MHz. The probe's frequencies came within 4e-5
of those of the window. The fit checks the folds again with the frequencies of the run and
refuses a tone where a fold lies within a bin.

## Control without ripple

At 0 °C and wire 1 of each corner the bench runs the window a second time at the same step
without ripple, and every tone must read below a third of the resolution (0.0028 %). This
is the fastest condition of each corner, with the fewest steps a cycle and the largest
step pattern. The pattern's effect depends only on where its folds lie relative to the
tones, and the same rule places them at every condition, each run printing its own margin
(fold_margin_bins). A control at every condition would double every run. At tt, 0 °C,
wire 1 the control read 0.0005 % at most (0.0006 % at CKOUT).

The same tt run shows why the tones sit at odd multiples. A fit at every multiple of
200/21 MHz read up to 0.0064 % of the lowest band at the even ones (19 MHz), where no tone
lies and the control reads nothing, so these are second-order products of the ripple, and
the odd-multiple set keeps them off the tones.

## Results

These figures come from `make ripple` on the schematic, one `signoff sim` a corner and
temperature with each condition in a run folder of its own, on 2026-12-24 while other runs
shared the machine's eight cores. tt and ss ran at 777e85f. ff ran at 728af80, whose bench
takes its steps near 2 ps at ff and is otherwise the same, and the changes not yet committed
in that run touched only documents. The last column gives the worst figure of `make ripple`
at 756c9d6, the bench of six single tones that this one replaces, on the same circuits.
"Control" is the largest tone of the run without ripple, and "step" the largest step
chosen.

| corner | temp | wire | dev_max_pct | CKOUT | 200 MHz alone | window at 200 MHz | control | step | CPU | `make ripple` at 756c9d6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 °C | 1 | 0.0281 % | 0.0591 % | 0.0280 % | 0.0281 % | 0.0005 % | 3.9884 ps | 1547 s | 0.0280 % |
| tt | 0 °C | 2 | 0.0275 % | 0.0625 % | 0.0272 % | 0.0275 % |  | 3.9722 ps | 771 s | 0.0281 % |
| tt | 105 °C | 1 | 0.0317 % | 0.0586 % | 0.0311 % | 0.0317 % |  | 3.9792 ps | 773 s | 0.0316 % |
| tt | 105 °C | 2 | 0.0321 % | 0.0604 % | 0.0321 % | 0.0320 % |  | 3.9876 ps | 760 s | 0.0321 % |
| ss | 0 °C | 1 | 0.0307 % | 0.0813 % | 0.0305 % | 0.0307 % | 0.0002 % | 3.9536 ps | 1480 s | 0.0303 % |
| ss | 0 °C | 2 | 0.0303 % | 0.0882 % | 0.0296 % | 0.0303 % |  | 3.9936 ps | 698 s | 0.0304 % |
| ss | 105 °C | 1 | 0.0317 % | 0.0774 % | 0.0317 % | 0.0317 % |  | 3.9506 ps | 745 s | 0.0317 % |
| ss | 105 °C | 2 | 0.0322 % | 0.0830 % | 0.0322 % | 0.0321 % |  | 3.9890 ps | 734 s | 0.0321 % |
| ff | 0 °C | 1 | 0.0242 % | 0.0431 % | 0.0242 % | 0.0241 % | 0.0001 % | 1.9918 ps | 2568 s | 0.0236 % |
| ff | 0 °C | 2 | 0.0241 % | 0.0455 % | 0.0239 % | 0.0241 % |  | 1.9828 ps | 1401 s | 0.0240 % |
| ff | 105 °C | 1 | 0.0306 % | 0.0452 % | 0.0306 % | 0.0306 % |  | 1.9948 ps | 1399 s | 0.0306 % |
| ff | 105 °C | 2 | 0.0308 % | 0.0474 % | 0.0308 % | 0.0308 % |  | 1.9914 ps | 1359 s | 0.0308 % |

The row is met at all twelve conditions, with 0.0322 % at worst (ss, 105 °C, wire 2)
against 0.05 %. The worst reading is the lowest band at 200 MHz in every run. The two
benches agree within about 0.0006 % at every condition, so the window of eleven tones reads what
the six single tones read before. At tt and ss these runs read the same figures to the
last printed digit as the runs at c476738 and 786c060 where both ran. At ff the steps near
2 ps read dev_max_pct within 0.0001 % of the earlier runs near 4 ps at 0 °C, wire 2 and at
105 °C, and every other column within 0.0004 %.
The deviation rises smoothly with the frequency in both bands. At tt, 105 °C, wire 2, for
example:

| MHz | 9.52 | 28.6 | 47.6 | 66.7 | 85.7 | 104.8 | 123.8 | 142.9 | 161.9 | 181.0 | 200 |

The specification names at least 10, 20, 50, 100, 150 and 200 MHz. The set holds 200 MHz
exactly and a tone within 5 % of 10, 50 and 100 MHz, and it places one every 19 MHz in
between, so 20 MHz lies between 9.5 and 28.6 MHz and 150 MHz between 142.9 and 161.9 MHz.
No set can hold both 10 and 20 MHz, because 10 + 10 = 20. The deviation rises smoothly with
the frequency in every run (table below), so a tone every 19 MHz follows it closely.

The tones' phases keep their sum within 34.5 mV of VDD, 3.45 times one tone's 10 mV, where
Schroeder's phases reach 45 mV and tones in phase 110 mV. The sum starts at one of its
zero crossings, so the supply stays continuous.

Each run also carries the 200 MHz tone alone, in a segment of its own before the window.
The two readings at 200 MHz must agree within the fit's resolution (0.0083 %), or the run is
an error. They agree to 0.0008 % or better in every run below (0.0007 % at ss, 0 °C,
wire 2), so the other tones of the
window, with 3.45 times the peak, do not move the ring's reading.

| segment | time | read |
|---|---|---|
| start, no ripple | 0 to 3 ns | |
| 200 MHz alone, four periods | 3 to 23 ns | 8 to 23 ns |
| all eleven tones | 23 to 131 ns | 26 to 131 ns |

## Fit

Rising and falling crossings of the drive node through half of VREG (and of CKOUT through
half of VDD) are refined on a cubic through four samples. The period-by-period frequencies
of both edges are fitted together with an offset, a drift and a sine at each tone of the
segment, and each tone's deviation is its amplitude over the offset. A tone whose amplitude
has a standard error above 0.0083 % gives no figure, since three standard errors must stay
within half of the 0.05 % limit. The standard error is taken from the residual averaged over
tenths of the tone's period, which leaves the simulator's fast period pattern out and keeps
slow noise in.

## Largest step

With a fixed largest step the simulator's period error repeats with the phase of the step
against the cycle. Its m-th harmonic is sampled once a ring period and shows up in the
periods at |m / (h f) − n| f, for step h, ring frequency f and the nearest integer n. If one
of these folds lies within a bin (1 / window, 9.5 MHz in the window and 67 MHz for the
single tone) of a tone, the pattern passes for ripple. With a fixed 4 ps step that would
happen at about half of the conditions.

So the bench first runs both rings for 7 ns without ripple at the corner's largest step and
reads their frequencies from 3 to 7 ns. It then takes, from 251 steps down to 1.25 % below
that one, the step whose first four harmonics in both bands clear every tone by the most
bins, the larger step on a tie. The steps are 3.95 to 4.00 ps in 0.2 fs at tt and ss, and
1.975 to 2.00 ps in 0.1 fs at ff, where a step near 4 ps stalled Newton at 0 °C and wire 1
(failure notes of the ripple bench). The search stays close to its largest step because the ring's frequency depends on the
step itself (4.4593 GHz at 4 ps and 4.4631 GHz at 2 ps at tt), and folds must be placed to a
few tens of MHz. The probe's frequencies came within 4e-5 of those of the window. The fit
checks the folds again with the frequencies of the run and refuses a tone where a fold lies
within a bin.

## Control without ripple

At 0 °C and wire 1 of each corner the bench runs the window a second time at the same step
without ripple, and every tone must read below a third of the resolution (0.0028 %). This
is the fastest condition of each corner, with the fewest steps a cycle and the largest
step pattern. The pattern's effect depends only on where its folds lie relative to the
tones, and the same rule places them at every condition, each run printing its own margin
(fold_margin_bins). A control at every condition would double every run. At tt, 0 °C,
wire 1 the control read 0.0005 % at most (0.0006 % at CKOUT).

The same tt run shows why the tones sit at odd multiples. A fit at every multiple of
200/21 MHz read up to 0.0064 % of the lowest band at the even ones (19 MHz), where no tone
lies and the control reads nothing, so these are second-order products of the ripple, and
the odd-multiple set keeps them off the tones.

## Results

These figures come from `signoff sim signoff/sadring.toml ripple --corner C --at temp=T
--at wire=W -j 1` on the schematic, one condition a run, at c476738 (tt at 105 °C and wire 2
just before 786c060, ss and ff at 105 °C and wire 2 at 786c060, whose bench reads the same
figures where no control runs), on 2026-12-23 with the machine's eight cores shared with
other runs. The last column gives the worst figure of `make ripple` at 756c9d6, the bench
this one replaces, on the same circuits. "Control" is the largest tone of the run without
ripple, and "step" the largest step chosen.

| corner | temp | wire | dev_max_pct | CKOUT | 200 MHz alone | window at 200 MHz | control | step | CPU | `make ripple` at 756c9d6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 °C | 1 | 0.0281 % | 0.0591 % | 0.0280 % | 0.0281 % (see below) | 0.0005 % | 3.9884 ps | 2349 s | 0.0280 % |
| tt | 0 °C | 2 | 0.0275 % | 0.0625 % | 0.0272 % | 0.0275 % |  | 3.9722 ps | 1221 s | 0.0281 % |
| tt | 105 °C | 1 | 0.0317 % | 0.0586 % | 0.0311 % | 0.0317 % |  | 3.9792 ps | 1174 s | 0.0316 % |
| tt | 105 °C | 2 | 0.0321 % | 0.0604 % | 0.0321 % | 0.0320 % |  | 3.9876 ps | 1057 s | 0.0321 % |
| ss | 0 °C | 1 | not run yet | | | | | | | 0.0303 % |
| ss | 0 °C | 2 | not run yet | | | | | | | 0.0304 % |
| ss | 105 °C | 1 | 0.0317 % | 0.0774 % | 0.0317 % | 0.0317 % |  | 3.9506 ps | 1110 s | 0.0317 % |
| ss | 105 °C | 2 | 0.0322 % | 0.0830 % | 0.0322 % | 0.0321 % |  | 3.9890 ps | 1091 s | 0.0321 % |
| ff | 0 °C | 1 | not run yet | | | | | | | 0.0236 % |
| ff | 0 °C | 2 | 0.0241 % | 0.0452 % | 0.0235 % | 0.0241 % |  | 3.9850 ps | 1154 s | 0.0240 % |
| ff | 105 °C | 1 | 0.0305 % | 0.0454 % | 0.0305 % | 0.0304 % |  | 3.9766 ps | 1181 s | 0.0306 % |
| ff | 105 °C | 2 | 0.0308 % | 0.0472 % | 0.0308 % | 0.0307 % |  | 3.9802 ps | 1082 s | 0.0308 % |

At tt, 0 °C, wire 1 the run printed the control's tones under the ripple tones' names, so
its window figure at 200 MHz was read again from that run's own waveforms by the bench's
fit at c476738. The bench now prints the control's tones with a control_ prefix.
Three conditions have not been run with this bench: ss and ff at 0 °C and wire 1, where
the control runs too, and ss at 0 °C and wire 2.

The worst reading is the lowest band at 200 MHz in every run, and the row's limit is
0.05 %. The two benches agree within 0.0006 % at every condition both have run, so the
window of eleven tones reads what the six single tones read before. The deviation rises
smoothly with the frequency in both bands. At tt, 105 °C, wire 2, for example:

| MHz | 9.5 | 28.6 | 47.6 | 66.7 | 85.7 | 104.8 | 123.8 | 142.9 | 161.9 | 181.0 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lowest band, % | 0.0195 | 0.0196 | 0.0197 | 0.0202 | 0.0212 | 0.0227 | 0.0243 | 0.0262 | 0.0282 | 0.0302 | 0.0320 |
| highest band, % | 0.0170 | 0.0172 | 0.0173 | 0.0176 | 0.0186 | 0.0199 | 0.0215 | 0.0235 | 0.0255 | 0.0276 | 0.0297 |
| CKOUT, lowest band, % | 0.0199 | 0.0208 | 0.0230 | 0.0264 | 0.0308 | 0.0358 | 0.0409 | 0.0459 | 0.0509 | 0.0557 | 0.0604 |

The regulator passes 0.137 mV of 10 mV at 200 MHz there (37 dB), and VREF carries 0.066 mV.

## Cost

At tt and ss a run took 698 to 773 CPU-seconds in the table: the 131 ns run near 4 ps takes
about 32 900 points, about 23 ms a point with the 7 ns probe counted in. At ff
the steps near 2 ps double the points to about 65 800, and a run took 1359 to 1401 s. The
control about doubles the run at 0 °C and wire 1, to 1547 s at tt, 1480 s at ss and 2568 s at ff.
The twelve runs took 14 235 CPU-seconds, about 4.0 CPU-hours. A run takes two to four times
the plan of 6 CPU-minutes, and seven times at ff, 0 °C, wire 1 with its control. The window can't be shorter with a tone near 10 MHz, and the
step can't be larger at 50 points a cycle of the highest band. The cost is in every point:
the DAC, whose code never changes, took about 73 % of each point in an earlier test.

The clean-clone CI at 777e85f took 76 minutes and 537 CPU-minutes without this bench
(doc/cpu.md), over the plan of 50 minutes and 350 CPU-minutes already, and the twelve runs
would add about 237 CPU-minutes to it. So the bench runs outside CI as `make ripple`, which
writes a configuration that includes the project's and adds the bench, and signoff judges
the row there as it would in the sign-off. The row stays on the pending list until CI can
hold it.
