# Planted ring faults that the jitter row does not catch

## Symptom

No single slip in a hand-written block was found that lifts model.jitter_ps at ss over its 5 ps limit while the model bench still prints its figures. The largest rise came from one main inverter unit into p0 wired backwards (`Xb3_3 p0 p135` for `Xb3_3 p135 p0`). The whole model bench at ss, run alone on the clean tree and on a copy with that slip (model, on each run's schematic fit), gave these figures.

| Figure | Clean tree | Unit into p0 reversed |
|---|---|---|
| dco_white_dbc_hz | −88.2 | −84.7 |
| dco_flicker_corner_hz | 552 kHz | 712 kHz |
| jitter_ps, worst of N = 10, 12, 14 | 2.96 ps | 3.77 ps |
| lock_time_us | 3.13 µs | 5.68 µs (N = 14) |
| bandwidth_mhz, smallest | 4.02 MHz | 5.04 MHz |

## Cause

The loop tracks the ring well, and the row needs a ring about 8 dB noisier to fail. On the clean run's fit, the model gives 4.75 ps at a white level of −82.2 dBc/Hz and 5.38 ps at −80.2 dBc/Hz, or 5.0 ps with the 1/f³ corner raised to 10 MHz. Noise at the reference side lowers the figure, because it dithers the TDC and raises the loop's gain. With 6 ps of TDC or receiver jitter the figure is 3.2 ps, and with 8 ps the loop does not lock at N = 10.

The ring leaves little room. Its white level is set mostly by the power it spends at 3 GHz, and the top of the band (4.08 GHz at ss) limits how much weaker it can get. A main pull-up of pmos_lvt leaves 3.66 GHz and moves the white level by 0.5 dB. A slip that costs more than about 11% of speed stops the model bench in its law part instead, because the hold of code set 0 32 32 is sized from the built-in ss ring constants. That happened with a main pull-up of pmos_rvt (3.18 GHz) and with one unit into p0 fed from p315 (3.58 GHz). Slips that weaken the cross-coupling make the ring faster and do not raise its noise (a cross pull-up of nmos_slvt gave −88.9 dBc/Hz, one of pmos_rvt −89.9 dBc/Hz). ISF asymmetry does little for the flicker corner, which stayed below the devices' own corner (1.1 to 3.1 MHz at ss) in every run, because the ISF averages it. The frequencies are from dco_codes runs at ss with every bank at least capacitance, and the noise levels from the model bench's law and ring parts (schematic).

## Fix

None in the design. To show that sign-off catches a ring fault, the planted fault uses a row that moves more than the jitter row: tests/faults/ring_pullup_flavour.patch draws the main pull-up as pmos_rvt, and signoff run must find lock_time failing. The reversed unit moved lock_time past its 4 µs limit at ss with the bench's seed 1, but on the same fit seeds 2, 3 and 5 locked within 3.6 µs, so that catch was fragile. The pmos_rvt pull-up takes the top of the band below N = 14 instead: in a signoff sim run of the model bench at ss on a copy with it, the search visited up to 3.19 GHz, N = 13 and 14 ended in cal_fail at every starting phase, and lock_time printed 40 µs (model, on that run's schematic fit).

Three changes let the model bench print its figures on such a ring. The DCO law's code sets run again with twice the hold when a hold is short of cycles (benches/lib/dco_law.sh), instead of stopping the bench. A lock run in the model stops when the logic raises cal_fail, since the logic then waits in RESET. Bandwidth, peaking and jitter at an N that does not lock print as nan, which no row accepts, instead of ending the model with an error.
