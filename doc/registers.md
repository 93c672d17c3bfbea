# Sequencer, registers and status

## 1 Sequencer

The sequencer dll_ctrl (rtl/dll_ctrl.sv) runs on the logic clock clk_lgc, a quarter of the
reference. After reset it finds the band by a 4-bit binary search with the fine loop held at
its preset, confirms the band, loads the pump trim for it, releases the fine loop and watches
lock. rst_n is asserted asynchronously and released through two flops. The register inputs and
the lockdet outputs early, late and srch each pass a two-flop synchroniser.

Table 1 gives the sequence of a cold start in logic cycles. Cycle 0 of each step is the clock
edge that enters it.

| step | cycles | what the outputs do |
|---|---|---|
| reset release | 4 | preset, rq and run high, code 8. The sequence starts two cycles after the system reset so that the register synchronisers hold data |
| SEARCH, one bit | 6 | run low. The trial code is applied in cycle 0 and pat is high in cycle 3. srch is read through its synchroniser in cycle 5, and the next code follows at once |
| SEARCH, four bits | 24 | the trial is the result so far with the next bit set, MSB first. A slow trial (srch low) keeps its bit, and the band is one above the result |
| CHECK | 10 | the code below the band in cycles 0 to 3 with pat high in cycle 3, then the band from cycle 4 with pat high in cycle 7. srch is read in cycles 5 and 9 |
| TRIM | 1 | run high, trim loaded from the table |
| FINE | up to 64 | preset and rq low. Lock is declared on the 16th consecutive sample in window (early and late both low) |
| LOCKED | | locked high, en follows cfg_out_en |

A cold start enters FINE on the 40th logic clock edge after rst_n rises. In the logic
bench, with a loop that corrects 5 % of the delay error each reference period, lock was declared
after 238, 266, 242 and 238 reference periods at 600, 875, 1000 and 1200 MHz.

Each trial code is held three logic cycles (12 reference periods) before its pattern rises. The
pattern is low for at least three logic cycles before each rise, and run switches only while it
is low. The code never changes while the PFD is released. refbuf samples pat at the next
reference edge, and lockdet must settle srch within three reference periods of that edge,
before the synchroniser's first flop takes it.

## 2 Failure and recovery

The search fails when its result is band 15 (a guard band) or no band at all. The check fails
when the code below the band is fast or the band is slow, and a reference below every band
fails there if its period is shorter than the reference monitor's time-out. A fine loop that
does not lock within 64 logic cycles restarts the search, and a second consecutive time-out
fails. On a failure the sequencer holds the loop at its preset in
state FAILED, with search_failed high and locked and en low, until reset or cfg_restart.

In LOCKED an out-of-window sample adds one to a leaky count and an in-window sample takes one
away, down to zero. When the count reaches 32, locked and en fall, lol_count is incremented and
the search restarts.

ref_lost resets the sequence at once, without a clock edge, because the logic clock stops with
the reference. The loop is then held at its preset in state RESET with en, locked and
search_failed low. The calibration restarts from the search two logic cycles after ref_lost
falls. A reference loss is not counted in lol_count, and lol_count and the register
synchronisers keep their state through it.

The slowest band has a delay of about 4.4 ns at the typical corner, so a reference below every
band can have a period longer than the reference monitor's time-out of about 4 ns. ref_lost then
rises before each of its edges and the search never runs. The sequencer
counts the rises of ref_lost on ref_lost itself, and the eighth rise without a lock in between
fails the search. The count is synchronised into the logic clock domain and moves the sequencer
to FAILED, after which ref_lost no longer resets the sequence, so search_failed stays high
through the following drop-outs. rst_n, cfg_restart and lock clear the count, and the sequence
reset does not. A rise while locked is not counted. A reference that stops and returns up to
seven times before a lock relocks as after a single stop. In the logic bench a 200 MHz
reference, with a line of 4.0 ns at code 0, raised search_failed 22 reference periods after the
reset release and never started the search.

## 3 Registers

The sequencer takes the registers of Table 2. Each passes a two-flop synchroniser, so a change
acts two to three logic cycles later. cfg_code and cfg_trim must be stable when their enable is
set or a calibration starts.

| register | bits | function |
|---|---|---|
| cfg_mode | 1 | 1 selects x4, 0 selects x2. m4 follows in every state, and the combiner retimes it on tb0, so a switch holds lock |
| cfg_out_en | 1 | output enable. en follows it in LOCKED and is low in every other state |
| cfg_code_ovr | 1 | 1 skips the search and the check and uses cfg_code. Read in RESET, at the start of each calibration |
| cfg_code | 4 | band code used under cfg_code_ovr |
| cfg_trim_ovr | 1 | 1 uses cfg_trim in place of the trim table. Read in RESET and TRIM |
| cfg_trim | 3 | pump trim used under cfg_trim_ovr |
| cfg_restart | 1 | a rising edge restarts the calibration from RESET and clears search_failed |

The register block outside dll_ctrl holds the registers and their reset values. Under cfg_code_ovr the sequencer waits four logic
cycles in RESET for the code to settle, then goes to TRIM.

The trim table (Table 3) is an RTL constant. It holds the closed-loop bandwidth of the
behavioural model between 15 and 60 MHz at three corners, where trim 4 in every band gave 64 to
82 MHz at the fast corners.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim | 2 | 2 | 2 | 2 | 2 | 2 | 1 | 1 | 2 | 2 | 2 | 1 | 1 | 1 | 1 | 1 |

## 4 Status

Table 4 lists the status outputs. Every status output is a flop output with a reset value.

| output | bits | reset | meaning |
|---|---|---|---|
| state | 3 | 0 | sequencer state (Table 5) |
| locked | 1 | 0 | lock declared and held |
| search_failed | 1 | 0 | calibration failed. It stays high until reset or cfg_restart. A reference loss also clears it, unless it was raised by repeated reference loss |
| busy | 1 | 0 | calibrating (SEARCH, CHECK, TRIM or FINE) |
| lol_count | 8 | 0 | losses of lock since reset, saturating at 255 |

Table 5 gives the state encoding.

| state | code | preset, rq | run |
|---|---|---|---|
| RESET | 0 | 1 | 1 |
| SEARCH | 1 | 1 | 0 |
| CHECK | 2 | 1 | 0 |
| TRIM | 3 | 1 | 1 |
| FINE | 4 | 0 | 1 |
| LOCKED | 5 | 0 | 1 |
| FAILED | 6 | 1 | 1 |
