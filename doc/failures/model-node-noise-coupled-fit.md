# Bank switch noise read as nothing below the carrier

## Symptom

With the bank on the node-noise deck, the switches' noise current at the held node rose from 5e-27 A²/Hz at 631 kHz to 6.5e-26 A²/Hz at 631 MHz and 6.8e-23 A²/Hz at 631 GHz, about that of the cross units' n devices (first bias point of the node-noise run in `signoff sim signoff/lasma.toml model --corner ss` with this deck, schematic). In the suite's synthetic case of such a group, whose noise through the ISF equals that of the drivers, ringnoise's white and flicker fit over the sweep gave it a share of 2e-11 % of the white phase noise instead of 50%.

## Cause

The switches and bias resistors reach the node through the bank's capacitors, so below the switches' RC corner of tens of GHz their density rises with the square of frequency. A fit of white plus flicker/f, weighted by relative error, follows the lowest part of such a spectrum. The ring takes noise at the carrier's harmonics through the ISF's Fourier coefficients, where this density is much higher.

## Fix

The node's .noise sweep now reaches 1 THz, and ringnoise reads the groups named in `--harmonic-groups` at the carrier's harmonics, each weighted by the ISF's power there, with the harmonics past what the ISF resolves bounded from above. The drivers keep the fit from 1 kHz to 1 GHz, since their white density stays within 2% of that level up to 631 GHz. In that run the switches carry 1.8% of the ring's white phase noise. A side calculation on the same spectra put 2.6% of the switches' part in the bound past harmonic 11, where the ISF has under 1% of its power.
