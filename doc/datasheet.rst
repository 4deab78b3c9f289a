ellipse-tally datasheet
=======================

ellipse-tally (et_adc) is a second-order incremental delta-sigma ADC macro on SKY130 for battery
and skin-temperature bridge voltages in a wearable health chip. It runs from 1.8 V (1.62 to
1.98 V, -10 to 70 C) on a 1 MHz clock and converts a differential input against external
references of 0.45 V and 1.35 V, so full scale (FS) is ±0.9 V differential. The circuit is fully
differential and switched-capacitor with bottom-plate sampling. Int1 is a two-stage op-amp
integrating onto 2 pF from 1 pF MIM sampling capacitors a side, Int2 a folded-cascode OTA, and a
passive capacitive adder forms the feed-forward sum for a StrongARM comparator. Each result is two
conversions with the input polarity swapped (system chopping), and their difference cancels offset
and charge injection. A 5-bit capacitor trim on Int1's DAC sets the gain in steps of about 0.05%
after production test. The sequencer et_seq, synthesised SystemVerilog in the kit's sky130_fd_sc_hd
cells, runs the resets, counts the decisions, swaps the chopper, decimates the bitstream with a
second-order cascaded integrator, and returns a 19-bit signed result at an OSR of 64, 256 or 512.
Between conversions et_seq puts the macro to sleep (PD), and a START wakes it through a fixed
WAKE count before the conversion begins.

Pins
----

et_adc, the analog macro:

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 50

   * - Pin
     - Direction
     - Level
     - Description
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - Analog supply of the op-amps, bias, comparator, chopper and trim switches.
   * - VDDD
     - supply
     - equal to VDDA
     - Supply of the clock generator and the switch drivers.
   * - VSS
     - ground
     - 0 V
     - The macro's only ground, tied to the substrate.
   * - INP, INN
     - analog input
     - 0.9 V common mode
     - Differential input u = INP - INN, usable from -0.9 to +0.9 FS (±0.81 V).
   * - REFP
     - analog input
     - 1.35 V
     - Upper reference, taken by the DAC and by the common-mode divider.
   * - REFN
     - analog input
     - 0.45 V
     - Lower reference. REFP - REFN is Vr = 0.9 V, which sets full scale.
   * - CLK
     - digital input
     - CMOS, VDDD
     - 1 MHz clock. CLK high is phase 1 (sampling), CLK low is phase 2 (integration).
   * - RST
     - digital input
     - CMOS, VDDD
     - High shorts Ci1, Ci2 and the adder. Driven by et_seq.
   * - PD
     - digital input
     - CMOS, VDDD
     - High puts the macro to sleep: the bias and both op-amps are off with their charge-holding
       nodes clamped, the clock generator holds every phase low with the integrators in reset,
       and the chopper's and sampling switches are open. Driven by et_seq.
   * - CHOP
     - digital input
     - CMOS, VDDA
     - Low passes INP to Int1's positive side, high swaps INP and INN. Driven by et_seq and
       changed only while RST is high.
   * - TRIM[4:0]
     - digital input
     - CMOS, VDDA
     - Gain trim code, static. Code 16 is the centre of the span.
   * - D
     - digital output
     - CMOS, VDDA
     - Comparator decision of the cycle, high for d = +1. It is latched at the fall of phase 1 and
       held through phase 2 and the next phase 1.

et_seq, the sequencer and decimator (one clock domain, CMOS levels of the sky130_fd_sc_hd cells'
1.8 V supply):

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - The macro's clock. Every flip-flop acts on its rising edge.
   * - POR_N
     - input
     - Power-on reset, active low. It is asserted at once and released through a two-stage
       synchronizer. The macro is asleep while it is low and after it rises.
   * - START
     - input
     - Sampled on a CLK rise. High starts a chopped conversion. Ignored while BUSY is high, and
       refused while OSR_SEL is 11.
   * - AWAKE
     - input
     - High keeps the macro powered between conversions. Rising while asleep starts a WAKE, after
       which the macro stays powered while AWAKE is high. Low lets it sleep: on the next CLK rise
       when idle, at DONE when converting, and at the end of a WAKE that AWAKE started.
   * - OSR_SEL[1:0]
     - input
     - 00 selects N = 64, 01 N = 256 and 10 N = 512. 11 is refused: START is ignored and ERR
       rises. Latched when START is taken.
   * - D
     - input
     - et_adc's D.
   * - RST
     - output
     - To et_adc's RST. High while asleep, through the WAKE and between counts.
   * - CHOP
     - output
     - To et_adc's CHOP. Low for the first half of a conversion, high for the second.
   * - PD
     - output
     - To et_adc's PD, high when asleep. High from power-on, and from the CLK rise that raises DONE
       while AWAKE is low. Falls on the CLK rise that takes START from sleep, or that sees AWAKE
       high while asleep.
   * - BUSY
     - output
     - High from the CLK rise that takes START until DONE rises, and through a WAKE that AWAKE
       started.
   * - DONE
     - output
     - Rises with S on the last counted CLK rise and stays high until the next START is taken.
   * - ERR
     - output
     - Rises on the CLK rise that sees START with OSR_SEL = 11 while BUSY is low. Falls on the
       CLK rise that takes the next valid START, or at power-on.
   * - S[18:0]
     - output
     - Chopped sum D(+) - D(-), two's complement, \|S\| ≤ 261632. Held until the next DONE.

Timing
------

Within one clock, CLK high is phase 1: Int1 samples the input on Cs, Int2 samples Int1's output
and the adder samples the three signals. The comparator decides at the end of phase 1 and its
latch drives D. In phase 2 each Cs bottom plate is connected to REFP or REFN by D while Int1
integrates, and Int2 integrates. The decision of cycle n is read on the CLK rise of cycle n + 1,
so the D held over from a reset is never counted.

After POR_N rises, the synchronizer holds et_seq in reset for two CLK rises, and START can be taken
from the third. The macro is then asleep (PD high, RST high, BUSY low). A START from sleep first
runs a WAKE of 32 cycles with PD low and RST high, in which the bias starts through its start-up
leg, the op-amps' lines follow, and Int1's switched-capacitor common-mode loop settles, which
corrects about 29% of its error a cycle. The slowest corner's wake is 20.0 us, so the count
keeps more than 20% in hand. A START while awake (AWAKE high) skips the WAKE. The conversion runs
as below, counting CLK rises from the one at which START is sampled high (rise k), with j = k + 32
from sleep and j = k while awake.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 8 54

   * - CLK rise
     - PD
     - RST
     - CHOP
     - Event
   * - k
     - falls
     - high
     - low
     - START is taken: OSR_SEL is latched, BUSY rises, DONE and ERR fall, and the WAKE begins.
   * - k + 1 to k + 31
     - low
     - high
     - low
     - WAKE: the bias, the op-amps' lines and the common modes settle.
   * - j
     - low
     - high
     - low
     - The 3-cycle reset begins.
   * - j + 1
     - low
     - high
     - low
     - CHOP takes the first half's level, two cycles before RST falls.
   * - j + 3
     - low
     - falls
     - low
     - This rise starts phase 1 of the first counted cycle (cycle 0).
   * - j + 4 + n, n = 0 to N - 1
     - low
     - low
     - low
     - Decision n is read from D. At n = N - 1 RST rises again.
   * - j + 4 + N
     - low
     - high
     - rises
     - The chop swap, inside the 3-cycle reset between the halves.
   * - j + 6 + N
     - low
     - falls
     - high
     - Cycle 0 of the swapped half.
   * - j + 7 + N + n, n = 0 to N - 1
     - low
     - low
     - high
     - Decision n of the swapped half is read. At n = N - 1 RST rises, S is loaded, DONE rises,
       BUSY falls, and PD rises unless AWAKE is high.
   * - j + 7 + 2N
     - as at DONE
     - high
     - falls
     - CHOP returns low while RST is high. A host that stops CLK at DONE leaves CHOP high while
       the macro sleeps, and it falls on the rise that takes the next START.

A conversion takes 2N + 6 cycles from START to DONE while awake and 2N + 38 from sleep: 166 us,
550 us and 1062 us at N = 64, 256 and 512. TRIM must not change during a conversion. A START that
arrives while BUSY is high is ignored, and OSR_SEL is read only when START is taken. An OSR_SEL
with unknown bits at START ends each half at 256 or 512 decisions, counts that the logic can take.

Output coding
-------------

Each half's decisions d[n] = ±1 are decimated as D = sum over n of (N - 1 - n) d[n], and S is
D(+) - D(-), the first half's sum less the swapped half's. The input is

    u_c = K_N Vr S / (N (N - 1))

with Vr = REFP - REFN. K_N is the per-OSR gain constant, the reciprocal of the ideal modulator's
gain fitted as the trim procedure fits it (inputs spread over ±20 mV around ±0.7 FS) with the
coefficients of the schematics:

.. list-table::
   :header-rows: 1

   * - OSR (N)
     - Ideal gain
     - K_N
     - S at ±FS
     - Weight of one count of S
   * - 64
     - 1.000546
     - 0.999455
     - ±4032
     - 223 uV
   * - 256
     - 1.0000402
     - 0.9999598
     - ±65280
     - 13.8 uV
   * - 512
     - 1.0000098
     - 0.9999902
     - ±261632
     - 3.44 uV

For example, the ideal modulator gives S = 2824 for +0.7 FS (0.63 V) at OSR 64, which reads
0.999455 × 0.9 V × 2824 / 4032 = 0.6300 V.

Electrical characteristics
--------------------------

Unless a row says otherwise, CLK runs at 1 MHz with 2 ns edges through 50 Ohm, REFP and REFN come
from 1.35 V and 0.45 V through 50 Ohm each, INP and INN come through 5 kOhm each at a common mode
of 0.9 V, and TRIM is 16. The corners are those of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA = VDDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -10 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 70 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

Every figure states its source. "Extracted" means Int1 (et_int1_ota and et_int1_sc) from its
extracted layout, capacitance only, with the other blocks as transistor-level schematics (kit
models, junction areas and estimated wire loads). "Schematic" means the block's schematic on its
own bench. "Model" means the Python model of errors and noise, with its parameters taken from
short transistor benches of the same corner and sample on the extracted Int1. The tables' figures
come from the clean-clone CI run of commit 869e0f7 on 2026-12-24 (every corner, 30 mismatch samples
where a row asks for them), and each plot's caption names the run that drew it. The worst value
over the row's corners and samples is given, with its corner.
CI runs every row again at every corner on each landing.

Op-amps, bias and blocks:

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - Int1 differential DC gain, under its integrator load (int1_gain)
     - every corner
     - ≥ 80 dB
     - 85.9 dB (ff_hot), 96.4 dB at tt
     - extracted
     - CI run of commit 869e0f7
   * - Int1 DC gain, stretch (int1_gain_stretch)
     - tt
     - ≥ 90 dB
     - 96.4 dB
     - extracted
     - CI run of commit 869e0f7
   * - Int1 unity-gain bandwidth (int1_ugb)
     - every corner
     - ≥ 12 MHz
     - 17.4 MHz (ss_cold), 22.4 MHz at tt
     - extracted
     - CI run of commit 869e0f7
   * - Int1 phase margin (int1_pm)
     - every corner
     - ≥ 60 deg
     - 83.3 deg (ff_hot)
     - extracted
     - CI run of commit 869e0f7
   * - Int1 first-stage common-mode loop phase margin (int1_cm1_pm)
     - every corner
     - ≥ 45 deg
     - 97.1 deg (ff_hot)
     - extracted
     - CI run of commit 869e0f7
   * - Int1 second-stage (switched-capacitor) common-mode loop phase margin (int1_cm2_pm)
     - every corner
     - ≥ 45 deg
     - 127.5 deg (ff_hot)
     - extracted
     - CI run of commit 869e0f7
   * - Int2 phase margin under its integrator load (int2_pm)
     - every corner
     - ≥ 60 deg
     - 75.8 deg (ff_hot)
     - schematic
     - CI run of commit 869e0f7
   * - Int2 common-mode loop phase margin (int2_cm_pm)
     - every corner
     - ≥ 45 deg
     - 92.1 deg (ss_cold)
     - schematic
     - CI run of commit 869e0f7
   * - Bias start-up after the supply settles, 1 us and 1 ms ramps from 0 V (bias_startup)
     - every corner
     - ≤ 20 us
     - 0 us at every corner: within 5% before the supply settles
     - schematic
     - CI run of commit 869e0f7
   * - Bias start-up from the zero-current state (bias_dead_start)
     - every corner
     - ≤ 20 us
     - 5.9 us (ss_cold)
     - schematic
     - CI run of commit 869e0f7
   * - Op-amp bias lines from the zero-current state, within 10 mV (ota_start)
     - every corner
     - ≤ 20 us
     - 0.80 us (ss_cold)
     - extracted
     - CI run of commit 869e0f7
   * - Signal switch on-resistance, 0.45 to 1.35 V (sw_ron)
     - every corner
     - ≤ 10 kOhm
     - 7.33 kOhm (ss_cold)
     - extracted
     - CI run of commit 869e0f7
   * - Summing-node common mode after reset, against VCMI (reset_cm)
     - every corner
     - ≤ 50 mV
     - 22.8 mV (ss_cold)
     - extracted
     - CI run of commit 869e0f7
   * - Comparator decisions wrong at 0.1 mV (comp_errors)
     - both signs, either previous state, every corner
     - 0
     - 0
     - extracted
     - CI run of commit 869e0f7
   * - Comparator decision to close of its window at 0.1 mV (comp_margin)
     - every corner
     - ≥ 0 ns
     - 2.48 ns (ff_hot)
     - extracted
     - CI run of commit 869e0f7

Conversion, supply and sequencer:

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - Chopped OSR-64 result against the ideal modulator (conv_tt)
     - tt, -0.5, 0 and +0.7 FS, RST and CHOP from et_seq
     - ≤ 0.1% FS
     - 0.0496% FS (+0.7 FS), 0 at -0.5 and 0 FS
     - extracted
     - CI run of commit 869e0f7
   * - Chopped OSR-64 result of +0.7 FS against the ideal modulator (conv_p07)
     - every corner, RST and CHOP from et_seq
     - ≤ 0.1% FS
     - 0.0992% FS (ss_cold), 0.0496% FS at the other corners
     - extracted
     - CI run of commit 869e0f7
   * - Analog supply current, mean over a conversion (supply_current)
     - tt, +0.7 FS
     - ≤ 500 uA
     - 303 uA
     - extracted
     - CI run of commit 869e0f7
   * - Model against transistors, chopped OSR-64 code of +0.7 FS (model_match)
     - every corner, +0.7 FS
     - ≤ 0.1% FS
     - 0.0496% FS (the model's word 2828 against the transistors' 2826 at tt and ss_hot)
     - model and extracted
     - CI run of commit 869e0f7
   * - Model against transistors, unquantised chopped OSR-64 result of +0.7 FS (model_match_uv)
     - every corner
     - ≤ 15 uV
     - 18.2 uV (ss_cold), unmet; 0.8 uV at tt; the ideal modulator 17.5 to 49.1 uV away
     - model and extracted
     - CI run of commit 869e0f7
   * - S of et_seq against the Python decimation of the same D trace (conv_seq)
     - every corner, +0.7 FS
     - 0
     - 0 (S = 2826 at tt from et_seq and from the Python decimation)
     - logic in the extracted run
     - CI run of commit 869e0f7
   * - Sequencer bench: mismatching results, cases checked, unknown outputs after reset
       (seq_bench, seq_bench_cases, seq_reset)
     - Icarus
     - 0, ≥ 20, 0
     - 0 failures, 71 cases, 0 unknown outputs
     - logic
     - CI run of commit 869e0f7
   * - Sequencer flow: routing violations, setup and hold slack at slow and fast corners with a
       5% derate (seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast)
     - OpenROAD, sky130hd
     - 0, ≥ 0 ns
     - 0 violations; setup 6.59 ns (slow, ss_n40C_1v60), 8.79 ns (fast); hold 1.17 ns (slow), 0.21 ns (fast)
     - logic
     - CI run of commit 869e0f7

Gain and trim:

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - Gain error after one trim at 1.8 V and 27 C (gain_trimmed)
     - every corner, 30 samples
     - ≤ 0.05% FS
     - 0.0095% FS (ff_hot, sample 5), 0.0086% FS at tt
     - model
     - CI run of commit 869e0f7
   * - Gain error before trim, code 16, printed (gain_pretrim)
     - every corner, 30 samples
     - none
     - 0.0065 to 0.0095% FS; every die keeps code 16
     - model
     - CI run of commit 869e0f7
   * - Int1 gain before trim against REFP - REFN at the sources (int1_gain_error)
     - every corner
     - ≤ 0.03%
     - 0.0085% (ff_hot), 0.0082% at tt
     - extracted
     - CI run of commit 869e0f7
   * - The same over mismatch, from the trim bench's static measurement (int1_gain_error_samples)
     - every corner, 30 samples
     - ≤ 0.03%
     - 0.0095% (ff_hot, sample 5)
     - extracted
     - CI run of commit 869e0f7
   * - Gain error after one trim of the same die behind reference errors of -0.75, -0.4, +0.4 and
       +0.75%, worst of the four (trim_span)
     - every corner, 30 samples
     - ≤ 0.05% FS
     - 0.0282% FS (ff_hot, sample 2)
     - model
     - CI run of commit 869e0f7
   * - Gain change at code 0 from code 16 (trim_low)
     - every corner, 30 samples
     - ≤ -0.775%
     - -0.804% (ff_hot)
     - model of the extracted array
     - CI run of commit 869e0f7
   * - Gain change at code 31 from code 16 (trim_high)
     - every corner, 30 samples
     - ≥ +0.725%
     - +0.766% (ff_hot)
     - model of the extracted array
     - CI run of commit 869e0f7
   * - Largest step between adjacent codes (trim_step_max)
     - every corner, 30 samples
     - ≤ 0.06%
     - 0.0555% (ss_cold)
     - model of the extracted array
     - CI run of commit 869e0f7
   * - Smallest step between adjacent codes (trim_step_min)
     - every corner, 30 samples
     - ≥ 0.04%
     - 0.0492% (ff_hot)
     - model of the extracted array
     - CI run of commit 869e0f7

Power-down, wake and energy:

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - Wake from PD low until every bias line, both op-amps' common modes, VCMO and VCMI are
       within 1% of their running values, worse of a 2-cycle and a 52-cycle sleep (wake_us)
     - every corner, CLK running, RST high
     - ≤ 25 us
     - 20.0 us (ss_hot), 19.2 us at tt
     - extracted
     - CI run of commit 869e0f7
   * - Current asleep, VDDA + VDDD + REFP + REFN, 51 us after PD rose (pd_current)
     - every corner, CLK running
     - ≤ 1 uA
     - 0.51 uA (ff_hot), 0.39 uA at tt
     - extracted
     - CI run of commit 869e0f7
   * - The same against its goal (pd_current_goal)
     - every corner
     - ≤ 0.2 uA, stretch
     - 0.34 to 0.51 uA, unmet
     - extracted
     - CI run of commit 869e0f7
   * - Energy of one chopped OSR-256 conversion from sleep, wake included, printed
     - every corner, +0.7 FS
     - none
     - 453 nJ (ff_hot), 303 nJ at tt
     - extracted
     - CI run of commit 869e0f7
   * - Mean current at one chopped OSR-256 conversion a second, printed
     - every corner, +0.7 FS
     - none
     - 0.78 uA (ff_hot), 0.56 uA at tt
     - extracted
     - CI run of commit 869e0f7
   * - et_seq leakage on VDDD, printed (seq_leakage)
     - fast library at 100 C, a bound on ff_hot
     - 1000 nA, stretch
     - 4046 nA, unmet; 3.5 nA with the fast library at -40 C
     - logic
     - CI run of commit 869e0f7

The wake is the time from the fall of PD until every line stays within 1% of the value that it
holds in the last cycle before the macro went to sleep, each line read 20 ns before every CLK rise
(a PMOS gate line and Int1's common-mode control node as their drop below VDDA). Every bias line is
within 1% in the first cycle, and the last line is Int1's output common mode, which the
switched-capacitor loop brings back from VSS at about a quarter of its error a cycle (VCMI after
the short sleep at ss_cold). The WAKE count of 32 cycles keeps 38% in hand at the slowest corner.

In sleep the macro's only load on the references is the common-mode divider, 0.38 uA from REFP
into REFN at tt (0.34 uA at ss_hot, 0.42 uA at ff_hot). Every input switch is open, so INP and INN
see no load. Each pin counts the current that its source delivers, and a pin that takes current
back counts zero, so the divider's current counts once. At ff_hot the current asleep is 0.42 uA
from REFP, 0.09 uA from VDDA (junction and subthreshold leakage) and 0.002 uA from VDDD.

The conversion bench runs the whole circuit from sleep with et_seq in the loop, then stops CLK
after DONE and reads the current asleep 50 us later. It prints the energy delivered at the four
pins from the fall of PD to DONE (91 nJ at tt for the OSR-64 conversion, 19 nJ of it in the WAKE)
and extends it to OSR 256 at the mean power of the measured halves. The mean current at one
conversion a second adds the current asleep over the rest of the second.

OSR 512 (model):

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - INL at 15 bits over ±0.9 FS, OSR 512, LSB = FS/2^14 (inl15_osr512)
     - every corner
     - ≤ 1 LSB
     - 0.76 LSB (ff_hot), 0.65 at least
     - model
     - CI run of commit 869e0f7
   * - Input-referred noise of a chopped OSR-512 result, an estimate, printed (noise_osr512)
     - every corner
     - ≤ 40 uVrms
     - 7.9 uVrms (ff_hot), 6.7 at least
     - model
     - CI run of commit 869e0f7

Offset, noise and linearity:

.. list-table::
   :header-rows: 1
   :widths: 25 16 10 19 10 20

   * - Row
     - Conditions
     - Limit
     - Worst
     - Source
     - Run
   * - Chopped offset, unquantised transfer at zero input (offset_chopped)
     - ss_hot, 30 samples
     - ≤ 50 uV
     - 1.77 uV (sample 28)
     - model
     - CI run of commit 869e0f7
   * - Chopped offset of the nominal die (offset_chopped_corners)
     - every corner
     - ≤ 50 uV
     - 0.57 uV (ss_cold)
     - model
     - CI run of commit 869e0f7
   * - Unchopped offset, printed (offset_unchopped)
     - ss_hot, 30 samples
     - none
     - 0.16 to 6.9 mV
     - model
     - CI run of commit 869e0f7
   * - Int1 input-referred offset, unchopped, printed (int1_offset)
     - ss_hot, 30 samples
     - none
     - 0.072 to 6.8 mV
     - extracted
     - CI run of commit 869e0f7
   * - Chopped offset left by the chopper's asymmetry, printed (chop_residual)
     - ss_hot, 30 samples
     - none
     - 0.007 to 1.77 uV, near the bench's resolution of about 1 uV
     - extracted
     - CI run of commit 869e0f7
   * - Input-referred noise of a chopped OSR-256 result, an estimate from .noise and kT/C (noise)
     - every corner
     - ≤ 40 uVrms
     - 10.2 uVrms (ff_hot), an estimate; 9.2 at tt
     - model
     - CI run of commit 869e0f7
   * - INL at 14 bits over ±0.9 FS, OSR 256, LSB = FS/2^13 (inl14)
     - every corner
     - ≤ 2 LSB
     - 1.38 LSB (ff_hot); 1.17 at least
     - model
     - CI run of commit 869e0f7
   * - INL at 15 bits, stretch (inl15_stretch)
     - every corner
     - ≤ 1 LSB
     - 2.76 LSB (ff_hot), unmet
     - model
     - CI run of commit 869e0f7

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the op-amps' densities come from .noise in phase 2 and the model carries
them, with the sampling capacitors' kT/C, through the chopped decimation. At tt the estimate is
6.6 uVrms of kT/C, 4.5 uVrms of Int1's white noise, 4.6 uVrms of its flicker noise and 0.5 uVrms
from Int2. The sampling capacitors are taken at the corner's MIM value, which at ff_hot gives
7.6 uVrms of kT/C.

INL is the largest deviation of the chopped result from the line through its values at -0.9 and
+0.9 FS, read at every step edge of the result. At tt the same result reads 1.34 LSB against its
least-squares line, its analog part (Int2's residue added back) bends by 0.005 LSB, and the ideal
loop alone gives 1.31 LSB, so quantisation sets the figure.

.. figure:: figures/int1_open_loop.png
   :width: 700

   Int1 open-loop gain and phase under its integrator load at tt, extracted (int1_ac at tt in the
   CI run of commit 869e0f7, drawn by doc/plots.py). The dashed line marks the
   unity-gain frequency.

.. figure:: figures/inl_osr256.png
   :width: 700

   INL of the chopped OSR-256 result at tt from the model, with the ideal modulator's own
   deviation (inl at tt in the CI run of commit 869e0f7, drawn by doc/plots.py).
   The dashed lines are the 14-bit limit and the dotted lines the 15-bit stretch limit.

Trim
----

The gain is trimmed once, in production test at 1.8 V and 27 C, by the procedure in
``ellipse_tally.trim``:

1. With TRIM at 16, 21 inputs spread evenly over ±2 mV around +0.7 FS (+0.63 V) and 21 around
   -0.7 FS are converted, one chopped OSR-256 conversion each. The same 42 conversions are made
   again with TRIM at 0.
2. At each code the gain is the difference of the two sides' mean results, u = Vr S / (N (N - 1)),
   over the difference of their mean inputs, divided by the ideal modulator's gain at OSR 256
   (1.0000402).
3. Code c scales the DAC charge by 1 + (16 - c) s, so the gain at code c is G16 / (1 + (16 - c) s).
   The die's own step s follows from the two fitted gains, G16 (1 + 0 s) = G0 (1 + 16 s), because
   the drawn array's unit (0.0507% at ff_hot to 0.0534% at ss_cold) differs from the schematic's
   (0.0543%) and a code far from 16 picked with the schematic's step would miss by up to 0.07%.
4. The code whose gain is nearest 1 is picked and written to TRIM.

``python3 -m ellipse_tally.trim FILE`` reads one conversion a line (trim code, input in volts, S),
needs conversions at two codes, and prints gain_err_pct, step_pct and code. A file that holds one
code, or whose two fits give no rising step, is refused with exit status 2. The spread of the
inputs averages the quantisation pattern of the chopped result out of the fitted gains. The test
takes two fits of 42 chopped OSR-256 conversions, about 45 ms.

The array moves the converter gain from code 16 by -0.80% at code 0 and by +0.77% at code 31 at the
worst corner, in steps of 0.049% to 0.055% (trim_low, trim_high and the step rows above). The
procedure returns a code for a fitted gain error from -15.5 s to +16.5 s, where the unrounded code
lies between -0.5 and 31.5. Outside that range it returns no code, prints the code that would be
needed and exits with status 1, and the part must be rejected. A die's own gain error before trim
is about +0.008%, under a fifth of a step, so with the testbench's references every die keeps
code 16. The trim exists for an external reference's tolerance: trim_span trims each die again
with REFP - REFN at the sources moved by -0.75, -0.4, +0.4 and +0.75% and holds its error after
trim, at every corner, to 0.05% FS. A reference error below about -0.8% or above about +0.77% leaves the span at the worst corner.

.. figure:: figures/trim_transfer.png
   :width: 700

   Converter gain change from code 16 against trim code, and the step between adjacent codes
   with the limits of trim_step_min and trim_step_max, from the printed bit weights of the first
   mismatch sample at each corner (trim in the CI run of commit 869e0f7, drawn by doc/plots.py).
   The ss_cold and ss_hot curves coincide.

.. figure:: figures/trim_span.png
   :width: 700

   Gain error after one trim at 1.8 V and 27 C against the error before trim (code 16), for each
   die with the testbench's references and with reference errors of -0.75, -0.4, +0.4 and +0.75%,
   30 mismatch samples at each corner, from the model with the extracted array (pre_err_pct_fs,
   post_err_pct_fs and the span figures of trim in the CI run of commit 869e0f7, drawn by
   doc/plots.py).

Sources and references
----------------------

Every figure assumes the testbench's sources: INP and INN each through 5 kOhm, REFP and REFN each
through 50 Ohm, and CLK with 2 ns edges through 50 Ohm. A source with a higher impedance changes
the figures in two ways.

The references carry the DC current of the common-mode divider, 0.38 uA at tt, and the DAC's
switching current. Each uA of DC that flows through both 50 Ohm lines lowers REFP - REFN by 100 uV
and raises the gain by 0.011%; the trim bench reads 38 uV of drop at tt from the divider alone.
The testbench's references have no decoupling, so the charge of each DAC step settles within
nanoseconds in its phase 2 and the switching current leaves no drop at the end of the phase. A
reference decoupled by a large capacitor behind its source impedance R would instead carry the
mean switching current on each line

    I = fs Cs (Vr / 2) (1 - (u / Vr)^2)

with fs = 1 MHz and Cs = 1 pF, 0.45 uA at zero input and 0.09 uA at 0.9 FS, whose part that
follows u^2 adds a cubic term to the transfer in proportion to R. The model holds that term
(reference_impedance) and the figures here take it as zero. A higher input impedance slows the
input's settling in phase 1, which the figures do not cover.

Rows not met
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - inl15_stretch
     - ≤ 1 LSB at 15 bits
     - 2.34 LSB at ss_hot, 2.76 at ff_hot (model)
     - The ideal modulator alone gives 2.63 LSB at 15 bits against the end-point line at OSR 256,
       read at every step edge, so the loop's quantisation, not the analog blocks, sets the
       figure. Of three attempts in the model (other loop gains, a fixed offset after the
       chopper, a three-level quantiser) only the three-level quantiser reaches it, 0.77 LSB at tt,
       and its circuit is not built. It is a stretch row and gates nothing.
   * - model_match_uv
     - ≤ 15 uV
     - 0.8 uV at tt, 18.2 uV at ss_cold (model against transistors)
     - The model's gain comes from the charge-transfer bench, whose reading at ss_cold moved by
       0.0010% (6 uV at +0.7 FS) when the chopper's and the clock generator's gate drivers changed
       for power-down, while the conversion moved by 0.4 uV. Across the corners the transistors
       spread by 32 uV and the model by 7 uV, so a term that grows with speed is missing. The
       conversion at reltol 1e-5 moves by 1.3 uV, so the distance lies in the model.
   * - pd_current_goal
     - ≤ 0.2 uA, stretch
     - 0.34 uA at ss_hot
     - The common-mode divider stays on the references in sleep and draws 0.34 to 0.42 uA. Cut,
       it would need a refill of about 11 us at every wake that depends on the length of the sleep.
   * - seq_leakage
     - ≤ 1000 nA, stretch
     - 4046 nA with the fast library at 100 C
     - The kit has no fast library at 70 C. At 100 C the 76 reset flip-flops take 35% of the
       Liberty leakage and the 101 hold-fixing delay gates 13%; the same library at -40 C gives
       3.5 nA.
