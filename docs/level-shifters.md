# Level shifters (VDDL -> VDDH)

Two shifters for sub-threshold front ends, VDDL down to ~0.3 V, VDDH = 1.8 V:

| cell | file | what |
|---|---|---|
| `lssa_1` | `schematics/lssa_1.cdl` | self-adapting pull-up shifter after Lanuzza et al. (below), sized for SKY130 |
| `lsdcvs_1` | `schematics/lsdcvs_1.cdl` | plain DCVS shifter, for comparison |
| `lssa_paper` | `schematics/paper/lssa_paper.cdl` | the paper's Table I sizes mapped onto SKY130 as directly as possible (reference only) |

Port order of all three: `A VDDL VGND VNB VPB VPWR X` (VPWR = VDDH, VPB = VDDH nwell, VNB = substrate;
the PMOS of the VDDL input inverter sits in its own nwell tied to VDDL). X is non-inverting.
Benches: `ostrack/lsbench.py`, `make ls-bench minvddl mc ls-corners dcvs-limit` (`mk/ls.mk`); results in
`reports/level-shifters.md`. The benches run lssa_1 and lsdcvs_1 on their **extracted** layouts
(both templates) and on the schematics as a reference (section 4).

## 1. Topology of the paper's shifter, and what had to be read into the text

Source: M. Lanuzza, F. Crupi, S. Rao, R. De Rose, S. Strangio, G. Iannaccone, "An Ultra-Low Voltage
Energy Efficient Level Shifter", IEEE TCAS-II. We have the text and Table I, not the drawing of
Fig. 1, so the netlist is a reconstruction. What the text states:

- an input inverter gives the differential low-voltage pair A / AN;
- a single-stage DCVS conversion stage: pull-downs MN1 (gate A, left) and MN2 (gate AN, right),
  pull-ups MP3 / MP4 "of the conventional DCVS structure";
- two p-MOS diodes MP1, MP2 "acting as current limiters" at the start of the NH / NL discharge;
- "NH and NHH ... differ by the voltage drop V_D on MP1", and "when A is low, NH is high
  (VDDH - V_D,MP1) and NL is low (0 V)";
- "MP2 forms a voltage divider to keep the node NLL at a voltage higher than GND. In this way |V_GS|
  of MP3 is reduced";
- two "pull-up boost circuits ... in parallel to the pull-up devices MP3 and MP4"; the right boost
  "turns ON as NH discharges through MN1", charges NLL "towards VDDH - V_D,MP7", and later "turns
  OFF (i.e. the MP7 diode becomes OFF)" when "NLL is raised to VDDH through MP4"; afterwards "the
  pull-up of the right branch is weakened due to the reduced |V_GS| of MP4";
- a split-input output inverter MP9 / MN3 driven "by NH and NHH";
- Table I lists MN1-MN3 and MP1-MP9, all RVT, L = 0.18 um except MP3 / MP4 (0.2 um).

Readings we had to make (each is a choice the text does not spell out):

1. **Diode orientation.** MP1 sits between NHH (above, its source) and NH (below); gate tied to its
   drain NH. Same for MP2 between NLL and NL. This is the only orientation in which NH = NHH - V_D and
   a "current limiter" in the discharge path both hold.
2. **Which node drives which pull-up.** MP3 (NHH side) is gated by NLL and MP4 (NLL side) by NHH. Read
   from "|V_GS| of MP3 is reduced" by NLL staying above ground, and from MP4 being "weakened" once NHH
   rests at about one diode drop above 0 V.
3. **Boost = switch + diode, 2 devices per branch.** MP5..MP8 are four devices for two boosts, and
   MP7 is named as a diode, so each boost is one switch transistor in series with one diode-connected
   PMOS. Numbering: left boost = MP6 (switch) + MP5 (diode into NHH); right boost = MP8 (switch) +
   MP7 (diode into NLL). The paper names MP7 as the right boost's diode; the rest follows by symmetry.
4. **Switch on top, diode below.** The switch has its source on VDDH (full |V_GS|), the diode drives
   the node, so the boost charges the node "towards VDDH - V_D,MP7" as the text says. The other order
   would give the switch only VDDH - V_D of source.
5. **Boost switch gates.** The right boost switch MP8 is gated by NH (the left *lower* node): it must
   turn on "as NH discharges", before MP4 (gated by NHH, one diode drop higher) does; gating it by NHH
   would make it a copy of MP4. By symmetry the left boost switch MP6 is gated by NL.
6. **Bodies.** All VDDH PMOS (including the diodes MP1, MP2, MP5, MP7) have their body on VPB = VDDH
   (one nwell); the diodes therefore see body effect. The paper does not say; separate wells would
   cost area the paper's 108.8 um^2 layout does not seem to have.
7. **Output polarity.** MP9 gate = NHH, MN3 gate = NH, so X = A (non-inverting): with A low, NH is
   high and MN3 pulls X down while NHH = VDDH keeps MP9 off.
8. **Input inverter.** Not in Table I; we use minimum devices in the paper mapping. Its PMOS body is
   VDDL (own nwell), as the brief asks.

Known consequence of reading 5 (seen in simulation, not discussed in the paper): at the start of the
A-rise the left boost is on (NL = 0), so NHH is held at about VDDH - V_D,MP5 until NL has risen and
turned MP6 off, and NL can only rise once AN has fallen. In the paper's process (V_th 0.32 V, 0.4 V
input) that is ns; in SKY130 at 0.4 V the AN swing takes hundreds of ns to microseconds and shows up
in the delay. The symmetric case holds for the fall.

The **plain DCVS** (`lsdcvs_1`) is the textbook one: a VDDL input inverter, MN1 (A) / MN2 (AN)
pull-downs on N1 / N2, cross-coupled PMOS MP1 / MP2, and an output inverter at VDDH on N1. Its
devices: lvt pull-downs 4 x 1.0/0.15 per side (L 0.15, not lssa_1's 0.6), hvt pull-ups 0.42/4.0,
input inverter rvt 1.0/0.15 over lvt 4 x 1.0/0.15. It is a comparison: it does not convert 0.4 V
at tt or slow-n, and section 5 shows that no plain DCVS of sane area does.

## 2. Mapping Table I onto SKY130 (`lssa_paper`)

| device | Table I W/L | SKY130 | forced change |
|---|---|---|---|
| MN1-MN3 | 0.24/0.18 | nfet_01v8 0.42/0.18 | W: no model bin and no legal transistor below 0.42 um |
| MP1, MP2, MP5-MP8 | 0.24/0.18 | pfet_01v8 0.42/0.18 | W as above |
| MP3, MP4 | 0.24/0.2 | pfet_01v8 0.42/0.2 | W as above |
| MP9 | 0.36/0.18 | pfet_01v8 0.63/0.18 | all W scaled by 0.42/0.24 = 1.75 to keep Table I's ratios |
| input inverter | - | nfet/pfet_01v8 0.42/0.15 | not in Table I |

L is kept (0.18 / 0.2 um are legal). RVT devices only, as in the paper.

This mapping works at 0.4 V only at the fast-n corner; its minimum VDDL is ~0.42 V at tt (see the
report). The reason is the process: the paper's RVT nMOS has V_th = 0.32 V, so 0.4 V is just above
threshold. SKY130's nfet_01v8 at 0.4 V gate is deep in sub-threshold (5 nA/um at tt 27 C, VDS 1.5 V;
nfet_01v8_lvt 48 nA/um; 0.8 nA/um for lvt at the slow-n -25 C corner), while a PMOS at |V_GS| = 1.8 V
gives 100 uA/um. Every contention in the shifter is ~1000x more lopsided than in the paper's process.

## 3. `lssa_1`: the shifter re-sized for SKY130

Target: pass the rail-to-rail bench at 0.4 V -> 1.8 V in all three of the paper's corners, with the
static power at the tens-of-pW level. One line per sizing decision (also in the CDL comments):

- **MN1 nfet_01v8_lvt 3 x 1.0/0.6**, **MN2 1 x 1.0/0.6**, **MNI (input inverter n) 3 x 1.0/0.6**:
  lvt for the sub-threshold current, and **L = 0.6 um, not the minimum**. The kit's lvt nFET has a
  strong reverse short-channel effect: at V_GS = V_DS = 0.4 V it gives, per um of W, 0.15 nA at
  L 0.15, 0.34 at L 0.25, 0.99 at L 0.35, 1.65 at L 0.5 and 2.25 nA at L 0.8 at the slow-n -25 C
  corner (tt 27 C: 11.8 / 13.9 / 25 / 30 / 32 nA; fast-n 125 C about flat; off current unchanged).
  Per unit of gate area (the load the previous stage sees) L 0.5-0.6 is the optimum. MN2 is the
  smallest because its gate is the load of the VDDL inverter (MPI, one 1 um finger); MNI must
  pull AN down against MPI's off current at the fast-p 125 C corner (13 nA/um) and release MN2
  early at the slow-n corner.
- **MPI pfet_01v8 (rvt) 1.0/0.15, body VDDL**: rvt, not lvt: pfet_01v8_lvt leaks 4.9 nA/um (fast-p,
  -25 C) to 0.7 uA/um (fast-p, 125 C) at V_GS = 0, more than the nfet can sink at 0.4 V.
- **MP1, MP2 (limiter diodes) pfet_01v8_hvt 0.42/0.15**: weakest (minimum) diode, hvt to match the
  boost switches (below).
- **MP6, MP8 (boost switches) pfet_01v8_hvt 3 x 0.42/0.15**: ~3x the limiter so the boost out-runs
  the limiter once the opposite node falls; hvt like the diodes, because at rest the switch sees
  V_SG = the diode drop set by leakage: a rvt switch beside an hvt diode leaked ~10-50 nW.
- **MP5, MP7 (boost diodes) pfet_01v8 (rvt) 0.42/0.3**: rvt so the boost lifts its node quickly;
  L limits how hard the other branch's boost clamps the node being discharged. With the L 0.6
  pull-downs 0.3 gives the best slow-n margin (0.25 costs ~25 % tt energy, 0.35-0.4 slows the
  slow-n fall by 35-75 %).
- **MP3, MP4 (keepers) pfet_01v8 (rvt) 0.42/0.65**: weak keepers, the boosts do the pull-up. rvt
  because at the slow-p -25 C corner hvt keepers (tried 0.42/1.0) never finished the A-fall at any
  VDDL; L 0.65 keeps them weak enough for the slow-n -25 C corner.
- **MP9 pfet_01v8_hvt 0.84/0.15**: hvt because at A = 0 it rests at V_GS ~ 0 (an rvt 0.84 um device
  leaked ~0.5 nW at tt); 0.84 um drives the 20-inverter load in a few ns.
- **MN3 nfet_01v8 0.42/0.15**: minimum rvt (rests at V_GS = 0 when A = 1).

22 devices (separate finger lines, W <= 1.0 um, no nf / m); gate area (sum of W x L) 5.8 um^2;
the layout is 10.58 x 5.44 um (`docs/shifter-layout.md`).

The schematic lines carry ad/as/pd/ps (0.2 um x W per side, perimeter 2W + 0.6 um), a junction
estimate so the pre-layout benches see drain capacitance the layout will have; netgen's kit setup
ignores these properties.

How the sizes were found, twice. First (L = 0.15 everywhere): coordinate and random search over
these parameters (~200 variants) with the ls-bench deck at tt 27 C, slow-n -25 C and fast-n
125 C, keeping the variants that pass and preferring lower tt energy and slow-n margin. That
sizing passed the slow-n -25 C corner pre-layout with no margin and failed it after extraction
(next section). Second (2026-12-16): the same bench with a layout-like load model (the
junction estimate above plus 4 fF of wiring on each internal node, calibrated so the old sizing
failed as its PEX netlist did), random search over ~1000 variants (pull-down W and L 0.25-0.7,
limiter, boost and keeper flavour / W / L, MPI width), then a local search restricted to what the
floorplan takes (one MPI finger, hvt on the left strips, rvt on the right ones). The pick has
the slow-n -25 C delay (worst of rise and fall) at 1.6 us of the 5 us half period in that model,
the lowest static power of the near-best (17 pW at tt) and passes with 0 and 6 fF of wiring
too. Designs with rvt limiters / boost switches or a 2-3 um MPI reached 1.2 us but need a
different floorplan (MP8 shares its diffusion with the hvt MP9).

Results at a glance. Every figure below is quoted from `reports/level-shifters.md` (generated by
the benches; if the two differ, the report is right). Its headline table uses the extracted
netlists of both templates; the schematic figures are a separate reference table.

- At 0.4 V lssa_1 passes the paper's three corners extracted on both templates, and as a schematic.
- Extracted, tt 27 C (t272 / t408): delay 451 / 474 ns (rise 127 / 128, fall 774 / 820), energy
  139 / 141 fJ per transition, static power 29 / 10 pW (A = 0 / 1, both templates). Slow-n -25 C:
  1340 / 1142 ns mean; the fall (2084 / 1689 ns) is the longest part of the 5 us half period.
- Against the paper (the report's "Against the paper" line, t272): 14.2x its 31.7 ns delay and
  0.80x its 173 fJ energy, static power below its 60 pW. The delay gap is the process (a
  sub-threshold 0.4 V input, section 2). The layout costs lssa_1 20 % delay and 41 % energy
  against its schematic (375 ns, 98 fJ at tt): wiring and junction capacitance.
- Minimum VDDL, extracted (t272 / t408; report, "Minimum VDDL"): tt 27 C 0.283 / 0.283 V,
  slow-n -25 C 0.369 / 0.369 V, fast-n 125 C 0.108 / 0.113 V (schematic: 0.283 / 0.373 / 0.104 V).
  Paper: 96 mV mean, 0.17 V worst chip, measured.
- Monte Carlo, local mismatch, 1000 runs per VDDL and template, tt 27 C, extracted (t272 / t408):
  at 0.4 V all pass, delay 458 / 481 ns with sigma/mu 0.125 / 0.125, energy 144 / 146 fJ with
  sigma/mu 0.086 / 0.086; at 0.3 V 991 / 989 pass, delay sigma/mu 0.155 / 0.159 and energy
  sigma/mu 0.228 / 0.254 (paper at 0.3 V: 0.21 and 0.26; schematic: 0.19 and 0.29). 0.3 V sits
  only ~17 mV above the tt minimum VDDL, so the ~1 % of runs that do not convert are left out of
  sigma/mu, which biases it low; the paper's 0.3 V point is ~0.2 V above its minimum.
- Target corners (`make ls-corners`, report section "Corner sweep"; spec.yaml
  `targets.lssa_1_converts`: sections tt, ss, ff, sf, fs at -40 / 27 / 125 C and sf -25 C, VDDL
  0.4 V, extracted): lssa_1 converts at 11 of the 16 on both templates and fails at tt, ss, ff and
  sf -40 C and at sf -25 C; fs -40 C passes (2.0 us). At tt, sf -40/-25 C and ss -40 C the VDDL
  inverter's output AN does not rise within the half period (its rvt PMOS at 0.4 V and cold: the
  literal-sf reason below), so X does not fall; at ff -40 C AN gets to ~0.3 V only and the latch
  does not flip on that; at ss and sf -40 C the X rise is also still under way (0.8 V) at the end
  of the high half period. At -40 C only fs, the section with the fast PMOS and slow NMOS, converts. lsdcvs_1 converts at 2 of 17 (ff and sf
  125 C).
- Plain DCVS (lsdcvs_1) needs 0.558 V (tt) / 0.715 V (slow-n -25 C) extracted on both templates
  (schematic 0.549 / 0.679 V); at 0.6 V (schematic) it takes
  224 fJ against 108 fJ for lssa_1. The paper mapping (lssa_paper) needs 0.418 / 0.585 V but is the
  most frugal where it works (55 fJ at 0.6 V): lssa_1 pays ~2x energy for converting at 0.4 V in
  every corner.

### Corners: the kit's section names
The paper's worst case is slow n / fast p at -25 C. In this kit that is the model section **fs**,
not sf: `libs.tech/combined/continuous/parameters_fet_fs.spice` shifts nfet vth0 by +27 mV and u0 by
-5 % (slow) and the pfets faster, and measured nfet_01v8 current at V_GS 0.4 V, 27 C is 8.3 nA (sf),
1.6 nA (tt), 0.30 nA (fs) per um; the legacy `libs.tech/ngspice` library agrees. The header comment
of `sky130.lib.spice` calls `sf` "Slow N/Fast P". The benches therefore run tt@27, fs@-25, sf@125
(the paper's corners, spec.yaml `bounds.ls_bench.corners`: `ls_tt_027C`, `ls_fs_n25C`,
`ls_sf_125C`), and also the literal sf@-25 / fs@125 for lssa_1 (`bounds.ls_bench.literal_corners`:
`ls_sf_n25C`, `ls_fs_125C`).

At the literal sf@-25 (fast n, *slow p*, cold) lssa_1 fails at 0.4 V, schematic and extracted (its
minimum VDDL there is 0.549 V on the schematic, report): the VDDL inverter's rvt pfet gives
79 pA/um at 0.4 V, so AN cannot rise within the half period. An lvt pfet would fix that corner but breaks fs@125 and fs@-25 (its off current, above).
With SKY130's 1.8 V devices we found no VDDL inverter that works at 0.4 V in both cold corners and
the hot fast-p corner. The literal fs@125 passes. The corner sweep (`make ls-corners`) shows the
same limit at -40 C: tt, ss, ff and sf fail there too and only fs converts (the report lists why
per corner).

## 4. Benches
See the header of `ostrack/lsbench.py` and the report. In short: 100 kHz, 1 ns edges, 20 minimum
inverters of load on a separate supply, accuracy options from the toolchain notes section 8, pass =
X within 90 % / 10 % of VDDH at the end of every half period in two periods.

**Numbers from the spec.** VDDH, the period and the pass fractions are `bounds.ls_bench` of
`spec.yaml`; the paper's and the literal corners are named corners there (`bounds.ls_bench.corners`,
`literal_corners`, each `corners.ls_*` with its section, temperature, VPWR = VDDH and VDDL, which
sets the bench's 0.4 V); the Monte Carlo seeds are `seeds.mc` (batch k uses mc + k) and
`seeds.mc_check`; the MC corner and VDDLs, the headline and comparison runs and the dcvs-limit
corners are `studies.ls_mc`, `studies.ls_bench`, `studies.dcvs_limit`; the corner sweep reads
`targets` (below). lsbench refuses a shifter corner whose VPWR is not VDDH. Every ngspice run goes
through `ostrack.spice.run` (one thread per run, see the README).

**Corner sweep (`make ls-corners`).** lssa_1 and lsdcvs_1 on the extracted netlists of every
template (the ls-bench PEX; `LS_SOURCES` picks templates, the schematic source is left out) at
every corner of the spec targets that `studies.ls_corners` names for each: lssa_1 at
`targets.lssa_1_converts` (sections x `temps_c` plus `also`: 16 corners), lsdcvs_1 at
`targets.lsdcvs_1_converts` and at lssa_1's 16 for comparison (17), each at its target's
`vddl_v`, on the ls-bench deck with the ls-bench pass criterion (static copies included). The deck
also reads the VDDL inverter's output AN (the PMOS gated by A with VDDL on one side, found in the
netlist) at the end of every half period, only for the note that says why a corner fails (which
edge of X is missing and whether AN made its own edge first; the saved vector does not change the
solution). Output `reports/ls/corners.csv`, one row per shifter, template and corner: `dut`,
`source` (template), `section`, `temp_c`, `vddl_v`, `pass` (True/False), `delay_ns` (mean of rise
and fall), `energy_fJ` (per transition), `static_pW` (mean of A = 0 / 1), empty (`nan`) when the row
fails, `note`, `runtime_s`, then rise / fall, static per state, the worst v(X) levels, AN's node
and levels, the targets the row serves. The exit status is non-zero only when a run gives no
result (simulator error): a missed corner is a measured result, which the unmet list
(`ostrack/unmet.py`) reads from the CSV. 66 runs (33 per template) take ~220 s on 3 processes
(~9 s each, bench plus static copies).

**Netlists.** `make ls-bench`, `make minvddl` and `make mc` bench lssa_1 and lsdcvs_1 on the
extracted netlists of every template: Magic PEX with R and C, made canonical
(`ostrack.verify.magic.extract_pex_canonical`, the netlists the Liberty is characterised from,
`build/ostrack_<t>/ls_pex/net/`), and the schematics as reference rows. The paper mapping and the
kit cell exist only as netlists. `LS_SOURCES` picks the sources (e.g. `LS_SOURCES=t272`), `LS_JOBS`
the processes, `LS_EXTRA` passes options (a short check: `LS_EXTRA="--corners tt@27
--no-convergence --compare-vddl"`). The three targets depend on the venv and the build, so they
run from a clean clone, and each prints one progress line per simulation (per bisection in
`make minvddl`; per MC batch, with an estimate of the time left).

**Exit status of `make ls-bench`:** non-zero unless lssa_1 passes at the paper's three corners
(tt 27 C, fs -25 C, sf 125 C) on the extracted netlist of every template benched. The schematic
rows, the literal corners, lsdcvs_1, lssa_paper and the kit cell are reported (the output lists
them under "comparison only"); lsdcvs_1's failure at 0.4 V at tt and slow-n is expected (section 5)
and the output says so.

**Monte Carlo on the extracted netlists: cost.** The canonical PEX of lssa_1 has 30 devices,
252 resistors and 234 capacitors (the schematic: 22 devices, no R or C). Copies per netlist are
cheap only up to a point: all copies share one time step, every copy's (mismatched) edges force
small steps on the whole matrix, so the cost per run grows with the copies per netlist. Measured
on t272 lssa_1 at VDDL 0.4 V (shared host, load ~8-13): 10 copies 15 s (1.5 s/run), 20 copies
102 s (5.1 s/run), 50 copies 704 s (14 s/run; 11 s/run at 0.3 V). The MC therefore runs 10
copies per extracted netlist (`--pex-batch`, default 10) and 10 per schematic netlist (`--batch`);
the reltol of 1e-5 (instead of 1e-6) is kept and re-justified on every run by the 10-copy
comparison in `mc_check.csv` (earlier schematic runs: <= 0.3 % on delay, <= 0.4 % on energy,
against a mismatch spread of 7-29 %). R and C stay in the netlist (no
reduction was needed). With 10 copies, measured with `make mc LS_SOURCES=schematic,t272
LS_MC_RUNS=20` on the shared host (load ~12 on 8 CPUs): extracted t272 lssa_1 3.9 CPU s/run at
0.3 V and 2.5 at 0.4 V (schematic: 0.9 and 0.8); the reltol check on the extracted netlist gave
<= 0.03 % (0.3 V) and <= 0.25 % (0.4 V) in that 20-run check (the committed full runs' figures are
in reports/level-shifters.md). So 1000 runs at both VDDL on one template's PEX take
~6300 CPU s, ~26 min on 4 jobs (less on a quiet host), under the ~40 min budget; the full
`make mc` (schematic + t272 + t408, 6000 runs, plus the reltol checks) ~1 h on 4 jobs. A full
`make minvddl` (30 bisections to 5 mV, ~9 simulations each) ~12 min on 4 jobs.

The full runs (the committed report came from these, 2026-12-16, LS_JOBS 2 / 2 / 3 on the shared host: ls-bench 655 s, minvddl 1229 s, mc 4443 s, as `reports/ls/runtime.csv` and the report's
Runtimes table give them; ls-corners 2026-12-17, LS_JOBS 3):

```sh
make ls-bench LS_JOBS=4        # ~11 min on 2 jobs; exit status = extracted lssa_1 at the 3 corners
make minvddl  LS_JOBS=4        # ~20 min on 2 jobs (1229 s)
make mc       LS_JOBS=4        # ~1 h (1000 runs x VDDL 0.3 / 0.4 x schematic, t272, t408)
make ls-corners LS_JOBS=3      # ~3.5 min (66 runs: 2 shifters x 2 templates x 16-17 corners)
make dcvs-limit                # ~1 min
```


## 5. Why no plain DCVS of sane area converts 0.4 V at slow-n -25 C

Measured by `make dcvs-limit` (`reports/ls/dcvs_limit_dev.csv`, `dcvs_limit_tran.csv`, and the
last section of the report). In a plain DCVS the pull-down that must flip the latch has VDDL =
0.4 V on its gate and fights a pull-up PMOS that is fully on (VSG 1.8 V): the latch flips only
when the pull-down out-pulls it.

Device currents (`.op`, combined models). nfet_01v8_lvt, W 1 um, VGS 0.4 V, VDS 0.9 V, per um of
W: tt 27 C 23.1 nA (L 0.15), 37.8 (L 1), 34.8 (L 2); slow-n -25 C (section fs) 0.33 nA (L 0.15),
3.03 (L 1), 3.35 (L 2). The pull-ups at VSG 1.8 V, VSD 0.5 V: pfet_01v8_hvt 0.42/20 0.40 uA (tt)
/ 0.46 uA (slow-n -25 C: the same corner is fast-p), 0.42/4 2.07 / 2.41 uA, thick-oxide
pfet_g5v0d10v5 0.42/8 0.55 / 0.68 uA.

So at slow-n -25 C even the weakest practical pull-up (hvt 0.42/20, 8.4 um^2 of gate) carries as
much as 150 um of the best pull-down (L 1, 3.03 nA/um); at tt 11 um suffice. The transient sweep
confirms it: a DCVS with lvt L 1 pull-downs of W per side against hvt 0.42/20 pull-ups, with
*ideal* complementary inputs and no junction capacitance (both optimistic), on the ls-bench deck
at 0.4 V passes tt from 16 um per side (gate area 49 um^2, 1.53 pJ per transition) but slow-n
-25 C only from 160 um per side (337 um^2 of gate, 58x lssa_1's 5.8 um^2; 8.7 pJ per transition
and a 4.4 us fall, i.e. no margin in the 5 us half period); 128 um per side fails. Trading a
longer pull-up against narrower pull-downs does not rescue it: with the pull-up current ~1/L
(0.42/4 -> 0.42/20 gives 5.3x less), the total gate area 2 W L_n + 2 x 0.42 L_p under
W x 3.03 nA/um > 0.46 uA x 20 / L_p is smallest at L_p ~ 85 um and still ~140 um^2 (24x lssa_1),
with a pull-up that slow. The thick-oxide pull-up (0.42/8: 0.68 uA on 3.4 um^2) is within 2x of
the hvt one per unit of gate area and needs its own well rules. The as-built lsdcvs_1 (L 0.15
pull-downs: 4 um x 0.33 nA/um = 1.3 nA at slow-n -25 C, against 2.4 uA of its hvt 0.42/4 pull-up) is ~1800x short;
its failures at 0.4 V in the report are therefore expected, and it stays in the library as the
comparison it was meant to be (its Liberty is at VDDL 0.9 V). lssa_1 avoids the contention: the
diode limiters and weak keepers let a 3 um pull-down win, and the boosts do the pull-up.

## Fixed: extracted lssa_1 missed 100 kHz at fs -25 C (found and fixed 2026-12-16)

`make ls-bench-pex` runs the paper's bench on the Magic PEX netlists. With the first sizing
(L = 0.15 pull-downs) lssa_1 passed at tt 27 C and sf 125 C on both templates, but at fs -25 C
the t272 layout brought X down only to 0.22 V (pass line 0.18 V) and the t408 layout did not
switch within the half period; the sign-off PEX bench had passed them only because it gave the
shifters' slow corner 20 ms per vector. Probing the PEX netlist showed why: with A high, AN
fell only 0.03 V/us (MNI at 0.15 nA/um against ~2.3 fF of wiring plus junctions on AN), so MN2
never released NL and the latch stayed put. The schematic had neither the wiring nor junction
capacitance, so it passed with no margin.

The fix is the re-size of section 3 (L = 0.6 um lvt pull-downs: ~11x the current per um at that
corner) and two layout fixes it needed (`docs/shifter-layout.md`). After it, extracted lssa_1
passes all three corners on both templates (`reports/level-shifters.md`, PEX tables), and the
sign-off PEX step (`make pex`) now gives the shifters the 5 us half period of the requirement
at both its corners (half of `bounds.ls_bench.period_s` in `spec.yaml`).
