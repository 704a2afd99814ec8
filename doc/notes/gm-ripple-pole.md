# gm: ripple pole over corners

## What failed

The ripple pole was 10 kΩ·rscale against 133 fF·cscale on each input. It sat at 120 MHz at tt and at 176 MHz at ff, above the 150 MHz of the spur budget.

## Cause

Resistors and capacitors both fall at ff (×0.8 and ×0.85) and both rise at ss (×1.2 and ×1.15), so an RC of the kit moves 2.03:1 between ss and ff. The window of 100 to 150 MHz is 1.5:1, so no single value of R and C fits it.

## Fix

The capacitance is now the gate capacitance of kit devices on each input, NMOS to vss beside PMOS to vdd. In these models the gate capacitance near mid-rail is about 17 % smaller at ss and 23 % larger at ff than at tt, which nearly cancels the resistor spread. With NMOS alone the capacitance would change about 12 % over ±40 mV of input. The PMOS half moves the other way, and the sum stays within 4 % at tt.

## Run that showed the fix

A scratch AC run of gm alone (vp to the current into vring held at 0.32 V) gave −3 dB points of 108.5 MHz at ss, 119.5 MHz at tt and 133.2 MHz at ff. The follower loop inside gm adds a pole of its own near 500 MHz, faster at ff, which leaves that spread of 1.23:1. At the crossings of process against passives the pole moves to 160.5 MHz (ss with R and C low) and 88.4 MHz (ff with R and C high), because there the capacitance and the resistor no longer move against each other.
