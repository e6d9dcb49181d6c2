Design failures
===============

Each entry gives what failed, why, and what was changed. Runs are named by
bench and corner; all of them simulate the schematic.

Mirror load noise above its budget
----------------------------------

The first mirror load (576 um2 a device at 0.4 V overdrive, cascodes biased
from ``vbpc``) put 29.5 nV/rtHz a device at the input at 10 Hz, and the
noise bench read 46.9 nV/rtHz with ideal bias sources. Its unchopped 1/f
noise reaches the input scaled by its gm against the pair's, and 0.4 V of
overdrive gave it 25 uS. The mirror now runs at 0.64 V overdrive on
790 um2, and its cascodes are self-biased by Ic across an 80 kOhm rhigh
resistor, because ``vbpc`` left too little drop for the larger overdrive.
The mirror share fell to 20 nV/rtHz a device and the total to 35.9 nV/rtHz.

Input pair short of weak inversion
----------------------------------

At W/L = 200 the pair gave 0.32 mS at 20 uA at tt, against a budget of
0.4 mS at ss_cold. W/L = 400 gives 0.38 mS at tt. Deeper weak inversion
needs W/L near 8,000 with the weak hv PMOS, and W/L = 800 gave only
0.43 mS, so the pair stays at W/L = 400 and the shortfall is taken in the
noise figure.

Operating point of the whole circuit did not converge
-----------------------------------------------------

With ref_buf's input pair bulk tied to its tail, ngspice's operating point
failed (gmin and source stepping, then the transient operating point) for
the whole circuit, although each block converged alone and a power-up
transient settled to the right state. Tying the pair's bulk to VDD
restored convergence. The price is some supply coupling into the divider
node, which is common to AOUT and REF.

First filter corner at 616 Hz
-----------------------------

The mirror of the filter OTA doubles its output current, so its gm is
1/(R + 1/gm) and not half of that. The tail current was halved and the
degeneration segments lengthened.

Filter noise and peaking
------------------------

The filter's PMOS mirror dominated its noise at 1.51 uV/rtHz (referred to
its input). A longer mirror (l = 300 um) brought it to 1.32 uV/rtHz, and
l = 400 um was backed off because the pole at the mirror gate raised the
EMG peaking to 0.45 dB. The EMG to ECG corner ratio of 2.95 was set onto
2.86 by making the inner degeneration segments longer than the outer ones.

REF buffer margin with no electrode resistance
----------------------------------------------

With the compensation capacitor to ground, the REF buffer had 40 degrees
of margin with the electrode at 0 Ohm, because 8 kOhm and 220 pF put a
fixed pole near 90 kHz. It is now a two-stage Miller buffer with a nulling
resistor and a lower first-stage gm.

REF noise from the divider
--------------------------

The first REF divider gave 1.86 uV/rtHz at 10 Hz from rhigh 1/f noise in a
small divider and small pair and mirror devices. The divider now has
11,000 um2 a resistor, the pair is large and in weak inversion, and the
mirror is degenerated. A divider filter with a corner of a few hertz would
add the resistor's own thermal noise below its corner, so the filter corner
sits near 40 kHz.

Bias unit mismatch between P and N
----------------------------------

The branch that made ``vbn`` used a half-width NMOS, and the narrow-width
effect put the NMOS unit 4.5 % away from the PMOS unit. It is now an exact
replica of the unit sink.

Operating point lost on the phase latches
-----------------------------------------

Even with the REF buffer fixed, the operating point of the whole circuit
failed in some modes and corners. A starting guess for the outputs of
lvl_up and chop_drv (the held phase) and for the signal nodes (VDD/2) made
it converge at tt and ff_hot, but not at ss_cold in ECG mode, nor for ten of
the offset bench's 60 mismatch samples. The offset and supply benches now
start with ``uic`` from power-on values (signal nodes and filter capacitors
at VDD/2, the filter OTAs near their bias), which left 3 of 60 samples that
stopped on a time step. Starting every chopping bench this way failed too:
from a supply ramp the ECG filter, with tails of 26 nA, took most of the run
to recover, and the tone bench read 6 % at tt. The other benches start from
the operating point, and where it fails the row stays in signoff/pending.

Filter offset not settled in the offset bench
---------------------------------------------

Taken over whole chop periods at the end of the 2 ms offset run, FOUT -
AOUT read 68 mV at the input, because the filter is still recovering from
the supply ramp. The filter's own offset is printed by the noise bench from
its operating point instead.

Phase margin lost through REF's impedance
-----------------------------------------

Rin returns to REF, so the impedance of REF at the loop crossover adds to
the ground leg of the feedback network and raises the feedback factor. The
loop bench sweeps the reference electrode over 1 Ohm, 1 kOhm, 10 kOhm and
100 kOhm with 20 pF on REF. Three attempts were recorded at tt:

1. Cc of 24 pF and a one-unit output stage in ref_buf: 51 degrees with the
   1 Ohm and 10 kOhm electrodes and 29.5 degrees with 100 kOhm, where the
   crossover rose from 164 kHz to 367 kHz.
2. Cc of 36 pF and a four-unit output stage in ref_buf: 67 degrees at
   10 kOhm and 64 degrees at 100 kOhm, but 52.2 degrees at 1 Ohm.
3. Cc of 48 pF: 70 degrees at 10 kOhm, 52.5 degrees at 1 Ohm.

With a stiff electrode the 220 pF of body and pin capacitance sits directly
on ref_buf's output, whose impedance near 150 kHz is set by its output
stage, and a larger Cc does not move the margin. The row stays in
signoff/pending at 52.5 degrees. A faster REF buffer, or returning Rin to
an internally decoupled copy of REF, are the candidates for the next
attempt.

d_cosim and the operating point
-------------------------------

d_cosim holds its outputs at 0 through an operating point and starts Icarus
only at the first time step, and Icarus runs once in an ngspice process.
So the reset pass-through of chop_ctrl is repeated in two XSPICE tables in
clocking.sp, and benches with more than one analysis set ``cosim=0``.

Flops unknown under d_cosim
---------------------------

With RSTN low from time 0, d_cosim sets the inputs before Icarus starts its
processes, so the flops never saw a reset edge and stayed unknown. The flop
resets now come from ``always_comb reset_n = rstn``, which runs once at time
0 after every process has started.

Level shifter buffer stopped by fast edges
------------------------------------------

200 ps edges from the dac_bridge stopped the kit's buffer cell with
"timestep too small". The bridge keeps its 1 ns default edges, and the
adc_bridge reads one threshold at VDDD/2 so that no edge is read as unknown.

Non-overlap of 1.3 ns
---------------------

The first phase driver gave only 1.3 ns between phases. A three-inverter
feedback path with 6 um long devices from ci1b and ci2b back into the latch
gives about 9 ns.

Loop margin read with the loop broken at FB only
------------------------------------------------

The first loop bench broke the loop at FB and read 52.5 degrees at tt and
48.9 degrees at ff_hot with a 1 Ohm reference electrode. Rin returns into
REF, and REF's movement reaches INP through the body and the 10 kOhm signal
electrode, so a second feedback path stayed closed inside the "forward"
path and the bench reported a margin the circuit does not have. The bench
now breaks the loop at AOUT, between out_ab and fb_net, where every
feedback path leaves, and takes the loop gain from Tian's two injections
(``scripts/loop_margin.tcl``). Each case's margin is found from its own data,
and a case without a crossing stops the script, so no case can repeat the
previous one's figure.

Ripple bench without its disturbance
------------------------------------

The disturbance source was written as ``dc {dist_dc} sin(0 ...)``. A
transient takes a SIN source's own offset, which was 0, so the 1 mV at the
pair never reached a transient, and the 0.34 mVpp that the ripple bench
read at tt was REF's own ripple on ``v(fout)``. The same slip left the
fixture's ``sig_dc`` out of every transient. Both offsets now sit inside the
sine, the ripple is taken on FOUT - REF, and the gain and ripple benches
print the DC they measured at INP - REF.

Operating point lost on the phase driver's loop
-----------------------------------------------

At ss_cold in ECG, and in a few other benches and modes, ngspice's
operating point failed and the transient fallback started the run with REF
near 0.8 V. The cause was the non-overlap loop of chop_drv: each phase waits
for the other's lines through a chain of inverters, so the two NOR gates
and the chains form a latch, and gmin and source stepping lose it. With the
driver replaced by ideal phase sources, the whole circuit converged in 24 of
24 corner and mode cases; with the loop opened, also in 24 of 24. While RSTN
is low, the loop is now opened by two devices in each NOR gate, driven by
RSTN through the kit's buffer and a third level shifter. Every bench holds
RSTN low at its operating point. The price is that the chopper phases have
no non-overlap while RSTN is low. Two further aids were needed: ``rshunt``
of 1 TOhm on every node (the filter OTAs' tails of tens of nA leave nodes
that the solver cannot steer), and a starting guess for the bias generator
at its powered point, away from the zero-current state that its start-up
leaves.

Each chopping bench now checks its state at t = 0 (REF within 10 mV of
VDD/2, AOUT - REF and FOUT - REF within 5 mV) and the drift of FOUT - REF
across its window (under 0.1 mV, after the tone and its harmonics and the
chop ripple are fitted out), and prints nothing when either fails.

Transient runs over 3 minutes
-----------------------------

At reltol = 1e-4 each chop edge costs about 500 time points, because the
phase driver's edges and its 9 ns non-overlap chain are resolved in steps
under 1 ns. The EMG gain, tone and ripple runs took 5 to 12 minutes. Three
attempts were recorded:

1. reltol = 1e-3 halves the time points. A 2 ms ripple run from the same
   state read AOUT at 22.91 mVpp against 22.69 mVpp and FOUT - REF at
   -0.330 mV against -0.331 mV, so the figures hold within 1 %. But EMG runs
   stopped on "timestep too small" at REF, 10 to 20 ns after a chop edge,
   and a vntol of 10 uV (for the thermal nodes of the rhigh models) cured
   only some of them.
2. A maximum step of 5 us in EMG (a twentieth of the chop period) cured the
   run that had stopped at 6.325 ms, but others stopped at other edges.
3. Windows were cut to what each figure needs: the filter settles from the
   operating point in about 6 ms at ss_cold in ECG and 2.5 ms in EMG, so the
   gain and tone runs end after one whole 100 Hz period from there, and only
   the measured nodes are saved.
4. Once the whole specification was built, the EMG gain run at tt was made
   again with two tolerances, sharing the machine with other runs. reltol =
   2e-4 took 480 s and trtol = 20 took 577 s, against about 595 s at the
   committed settings, and both read the same gain (9.99988 at AOUT, 10.0203
   at FOUT). The trtol attempt changed nothing, though: with ``xtrtol = 7``
   in the options ngspice takes xtrtol in place of trtol, and the run had the
   same accepted points. The conclusion drawn from it, that the truncation
   error does not set the time step, was wrong. ``xtrtol = 20`` cuts the
   accepted points by 28 %, and the benches now use it (see "Timestep too
   small at REF with a loose truncation tolerance" and doc/runs.rst).

Filter not settled at ss_cold in ECG
------------------------------------

With 6 ms from the operating point, the gain bench at ss_cold in ECG read a
drift of -0.22 mV across its window, against 0.1 mV. Two causes were found.
The filter's second harmonic of the 100 Hz signal (about 0.1 mV) leans a
fitted line over one period, so the drift check now fits the tone's first
five harmonics with the line (-0.15 mV was left). The rest was the filter's
own ringing, which lasts longer with wcs passives at -10 C. The gain, tone
and corner benches now settle for 9 ms in ECG at 3.0 V, which reads under
0.01 mV of drift. Elsewhere 4 ms first seemed enough, but once the harmonics
were fitted the gain bench at tt in ECG read -0.106 mV in CI, so ECG settles
for 6 ms at the other corners. The EMG ripple window was likewise
lengthened to 2 ms, because the chop-period means of AOUT wander by about
30 uV and a 1 ms window read 0.12 mV of drift at tt.

Cascode current probes lost on extraction
-----------------------------------------

The offset bench read Ic from the cascode devices by name, and the
extracted fc_load renumbers its devices, so every sample stopped. The bench
now includes a copy of the first-stage parent, written by
``scripts/disturb.tcl``, in which 0 V sources carry the cascode currents
into the folding nodes. The product netlist holds no probe.

Model ripple off by 4.5 dB with a plain biquad
----------------------------------------------

The first model filter was a biquad whose corner and Q were read from the
block run's -90 degree point. At tt in ECG the model gave 0.149 mVpp of
ripple at FOUT against 0.089 mVpp from the transistors, 4.5 dB apart, and
6.7 dB in EMG. The block run showed why: above 2 kHz the gm-C filter falls
faster than a biquad (0.0031 against 0.0058 at 4 kHz in ECG), because the
OTA mirrors add a third pole near 2.5 kHz, and above 10 kHz it flattens at
about -46 dB with an inverted phase, because the OTA inputs feed AOUT
through to FOUT. The model now carries that pole and a high-passed share of
AOUT, fitted to the sweep above twice the corner, and the corner and Q are
read with the pole taken out. The fit holds the sweep within 2 % up to
4 kHz and 10 % up to 40 kHz.

Model ripple compared over the whole window
-------------------------------------------

With the filter fitted, the per-period ripple agreed within 1 dB, but the
model bench still read 6.7 dB at tt in EMG on the span of the whole window
(0.197 mVpp from the transistors, 0.086 mVpp from the model). A 12 ms run
at tt in EMG showed why: the transistors' chop-period mean of FOUT - REF
steps by 0.03 to 0.1 mV at random times (near 2.5, 8.1 and 10.8 ms), while
each period's own span stays between 0.070 and 0.081 mVpp. These steps are
no chopping ripple, and the model has nothing that makes them. The model
bench therefore compares the mean span of each chop period (``-statistic
period_pp`` of ``scripts/chop_average.tcl``) and prints the span of the
whole window beside it. The ripple row keeps the span of the whole window,
which includes the steps.

Timestep too small at REF with a loose truncation tolerance
-----------------------------------------------------------

With ``xtrtol = 50`` in the sign-off options (the truncation-error factor
that stands for trtol once XSPICE devices are present) the ECG gain run at tt
stopped on "timestep too small" at REF 20 ns after the chop edge at
2.9375 ms, with and without KLU, and the EMG tone run at tt at 9.625 ms. The
same decks ran through at ``xtrtol = 20``, and trapezoidal integration at
``xtrtol = 50`` stopped at 75 us. At ``xtrtol = 100`` with trapezoidal
integration the run finished, but FOUT moved by 0.72 mV and AOUT's mean by
0.63 mV against the committed settings, so it was dropped. The options are
``xtrtol = 20`` for every bench, and the chopping transients add KLU through
``benches/fixture.inc``. A charge tolerance of 1e-13 C in place of 1e-14 C
cut the points by another 45 % on a short deck, but a whole CI run at it lost
nine runs on "timestep too small", most of them at REF, so it was dropped too.
The node is fragile at every loosening tried; the REF buffer's nulling
resistor (rhigh, 1 x 8 um) also warns of its voltage passing the model's vmax
in every run. A deck's own ``.options xtrtol`` line does not
override the value that signoff's header sets first (the accepted points did
not change), so the factor lives in ``signoff/chopamp.toml``.

Filter ringing from the operating point
---------------------------------------

The gain bench waited 6 ms (9 ms at ss_cold) in ECG before its 100 Hz
window, because the operating point leaves the biquad at rest where the
steady 100 Hz response has FOUT 22 mV (33 mV at ss_cold) below REF at
t = 0, and that step rings down with the biquad's own time constant. A
first orbit start set the first integrator from C2/G2 = 1/(w0 Q), which is
C1/G1; the FOUT start was right but the slope was not, and the run at
ss_cold drifted by 3.7 mV. With C2/G2 = Q/w0 the integrator starts where the
orbit has it.

Tone leak read too early in EMG
-------------------------------

With a 1 ms wait in EMG the tone run at tt read a leak of 0.301 %, and the
same run read 0.321 % over a window from 1.5 ms and 0.373 % from 2 ms, where
the drift check passed in every case (-0.019 mV). The bench was given a
longer wait in EMG, which was no fix: the cause was the clock, as the next
entry shows. With the clocks written out edge by edge, the leak reads
0.0040 % at tt in EMG from every window start between 2 and 22 ms, and the
tone bench waits 2 ms in both modes.

Chop edges lost by a PULSE clock
--------------------------------

The fixture's clocks were ngspice PULSE sources. ngspice steps over the end
of a PULSE source's rise in some periods (53 of 309 rising edges of the
10 kHz clock in a 32 ms run of the whole circuit, the same edges in every
run whatever the solver or xtrtol), and CHOP then changed about 1 us late in
that period. With 1 mV at the pair, AOUT carries a 10 mV chop square wave,
and each late edge moved its period mean by up to 200 uV, which the EMG
filter passes. The EMG tone leak read 0.36 to 0.39 % and the EMG ripple
0.20 to 0.40 mVpp, most of it from the late edges. The 4 kHz clock lost no
edge in 32 ms, so ECG was barely touched. The clocks are now PWL sources
written out edge by edge by ``scripts/clocks.tcl`` into
``benches/clocks.inc``, and every chopping bench checks each chopper phase
edge in its window against its clock edge and prints no figure where one is
more than 50 ns off. An XSPICE oscillator into a dac_bridge was no cure: it
put every CHOP edge 0.66 to 1.01 us late.

Electrode step: the first stage leaves its folded cascode
---------------------------------------------------------

The step bench (``benches/step.sp``) steps the electrode between body and
INP by 300 mV at 0.2 ms and removes the step in 1 us at 1.2 ms. With the
sign-off options (``xtrtol = 20``) and the default solver the run stops on
"timestep too small" 0.3 us after the release at tt, with the drawn core
extracted and with every block as a schematic alike.

The cause is the first stage's current budget. Each folding sink
(``fc_sink``) carries 25 uA, the tail (``fc_pair``) about 39 uA and each
cascode about 5.3 uA (0.42 V across the 80 kOhm self-bias resistor at tt).
When the input pair is driven fully to one side, that side's folding node
receives 39 uA and its sink takes 25 uA, so the NMOS cascode on that side
would have to carry current the wrong way. The node then rises to within
30 mV of the tail, the cascode is cut off, and fc_load's mirror branch
carries no current. The other folding node receives nothing, and since the
mirror no longer feeds out_ab, the whole branch from that folding node
through outn to outp collapses to the ground rail. The table gives the
state at the last point before the stop, at tt.

.. list-table::
   :header-rows: 1

   * - Node
     - Normal (V)
     - At the stop (V)
   * - folding node on the driven side (f2, c1)
     - 0.59
     - 2.47 to 2.55 (tail at 2.50)
   * - mirror gate and cascode gate (d1, y)
     - 2.16, 1.74
     - 2.73, 2.73
   * - other folding node (f1, c2)
     - 0.59
     - 0.13
   * - out_ab gates (outp, outn)
     - 2.30, 0.92
     - 0.13, 0.13

Every stop seen on this bench lies where these nodes leave or return to
that state. At the release the pair begins to steer back, and y, d1 and
both folding nodes must move by volts while a cascode turns on from deep
cut-off. At the step itself, y rises by 0.31 V in 90 ns as the cascode turns
off, and one variant of the REF buffer stopped there. Slewing back after the
release drives the other folding node to the tail in turn. ngspice names
REF in these stops only because REF comes first in the node order.

The REF buffer is not the cause on its own. REF moves while the first stage
is overloaded (17 mV at ss_cold, from the 20 uA that fb_net drives into it
with AOUT at the rail), and an ideal 100 Ohm source in its place carried the
deck past the stop at tt as committed and at ss_cold with the out_ab clamp
described below. A stronger REF buffer does not: twice its output
current stopped at ss_cold and three times its current stopped at the step
itself at tt. Removing the overload of the folded cascode removed the stop at
every corner with the REF buffer as committed. Schematic copies of the first stage ran the step bench
through at tt, ss_cold and ff_hot in three forms: sinks twice as wide, a
tail half as wide, and a PMOS clamp (2 um by 1 um, gate and drain on VSS)
from each folding node. None of them is a design. The first two move the
operating point (AOUT - REF starts 0.67 V off at tt with the wider sinks),
and the clamp leaks in normal operation and raises the input noise at tt in
ECG from 35.93 to 39.16 nV/rtHz (schematic), near the 40 nV/rtHz row. A
clamp on a folding node has only about 0.2 V between the node's normal level
and the point where its cascode cuts off, which is too little for a
subthreshold clamp.

The first stage therefore needs a budget in which each folding sink carries
more than the whole tail at every corner (each cascode current above half
the tail), or another way to keep both cascodes conducting in overload.
The drawn core must then be redrawn and extracted again. A clamp in out_ab
from VDD to outp (NMOS, 2 um by 1 um, gate on vbp, off by more than 1 V in
normal operation) keeps the starved branch out of the rail. With it the
extracted deck ran through at tt and ff_hot, but it still stopped at ss_cold
13 us after the release, where the other folding node had risen to the tail.
It does not cure the cause and is not in the netlist.

Operating point lost by the clocking bench at ff_hot
----------------------------------------------------

The clocking bench, with four held copies of the clocking path beside the
one wired to chop_ctrl's RTL, printed no figure at ff_hot: gmin stepping,
source stepping and the transient operating point all failed. It had no
row, so no run judged it. ngspice's default operating-point sequence
(``optran 1 1 1 100n 10u 0``) skips the plain Newton iteration, which
converges there. The held copies now have their own operating-point bench
(blk_reset), and both benches try the plain iteration first with the
transient operating point turned off (``optran 0 1 1 0 10u 0``), so a lost
operating point stops the run.

