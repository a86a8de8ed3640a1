# Whole-bench cases

Every file in this folder except this note is written by `generate.py` (run `python3 tests/cases/whole/generate.py` from the project root). Each case folder holds one `whole.dat` laid out as the whole bench writes it. The divided-clock periods are those of a 3 GHz loop with the nominal bit delays, and the counts are 8 divided periods in 5 ns cycles, rounded, unless the case name says otherwise.

| Case | What differs |
|---|---|
| known | nothing |
| off_by_one | bit 1 reads 4 against 4.91, which is still within one count |
| off_by_two | the reference reads 6 against 4.27 |
| short_by_two | bit 3 reads 5 against 6.83 |
| cal_twice | cal rises a second time after the calibration |
| half_bits | every count lies between two whole values |
| garbled | one line has a word that is not a number |
| dead_loop | the divided clock never runs, so no count is stored and cal falls at the watchdog, 2048 bench-clock cycles after it rose |
| stops_in_b2 | the divided clock stops after bit 1 has stored its count, and cal falls at the watchdog |

The supply current is 20 mA outside calibration, 10 mA in its first half and 6 mA in its second, so the mean over the calibration is 8 mA. `power.txt` gives an unrouted logic estimate of 1.25 mA and `routed_power.txt` a routed logic current of 2.5 mA, which is the one added to the macro's.
