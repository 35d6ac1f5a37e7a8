# Static phase error at the fast corner

## What failed

The first characterisation of the pump put 11.7 fC a cycle on `vctrl` at `vmid` and ff with both clocks in phase, and scaled that by the pump current into a 45 ps static phase error. The figure was wrong in method. Near zero lag the first detector and pump were far from a straight line, with about 0.9 fC/ps against the 0.26 fC/ps that the pump current gives, so a charge at zero lag could not be turned into a lag by dividing by Icp.

## Cause

Two things were mixed. The excess charge of short pulses came from the steering pairs crossing at mid-rail, which let the sink draw its drain node `kd` down at every crossing and refill it from the dummy node, not from `out`. The straight-line scale then read that excess as an offset.

## Fix

The detector and pump bench finds the null itself, as the lag at which the held charge a cycle crosses zero, and takes the slopes around it. The crossings at mid-rail were removed by the reset and driver changes of the note "Detector and pump: charge slope twice Icp near the null", so the charge is now close to a straight line at every corner.

With the present cells the bench gives nulls of +2.7, +0.6 and -8.6 ps at 0.35 V, `vdd`/2 and `vdd` - 0.41 V at ff, and a slope ratio of 1.067 (schematic, `signoff sim signoff/pll.toml pfdcp --corner tt,ss,ff --samples 0 -j 2`). The fast corner is no longer the worst for static phase error. The slow corner at the top of the control range is, as the note "Detector: static phase error from the input edges and the driver skew" describes.
