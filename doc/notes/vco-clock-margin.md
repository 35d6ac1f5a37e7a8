# Oscillator bench: swing search that read its own floor

## What failed

The oscillator bench printed `clkbuf_least_swing_v` as 0.02 V at tt and ff, which was the lowest swing its search tried, so the swing margin read 27.4 and 29.7 there. A figure that equals the search's floor is a bound, not a measurement, and a buffer that toggles from 20 mV a side raised the question whether the search judged a clock at all.

## What was checked

Scratch runs of the search's own deck at tt (clkbuf driven at 5.0 GHz by tank-like sines through 75 Ω, common mode 0.577 V, `etspc_div2` and `tspc_div2` behind it, last 20 of 32 input cycles) gave:

| Swing a side | `ck` low and high | `ck` rises a cycle | q1 periods, input cycles |
|---|---|---|---|
| 5 mV | 0.59 and 1.13 V | 1 | 2.6 to 3.4, irregular |
| 20 mV | 0.08 and 1.66 V | 1 | 2.00 |
| 50 mV | 0.01 and 1.79 V | 1 | 2.00 |

The buffer is a chain of four AC-coupled inverters, each biased at its own threshold, and at tt it has a small-signal gain of about 50 at 5.0 GHz (0.27 V at `ck` from 5 mV). It therefore turns 20 mV a side into a clock within 5% of both rails, and the divider counts it exactly. With too little swing the divider sees a clock that stops short of both rails and runs at a frequency of its own, which the count catches. The margins at tt and ff were real, and understated only because the search stopped at its floor.

## Fix

The search now starts at 5 mV and takes eight bisection steps. A swing passes only when `ck` itself rises once an input cycle and reaches within 10% of both rails, and q1 and q2 do the same once every two and four cycles, so a divider that runs on its own cannot pass on a weak clock. The swing is read at the buffer's pins, where the tank's own swing is read, so the 75 Ω source shapes the drive without scaling the figure. The least tank swing is taken over every level of every code, the profile codes' twelve fine levels included. The figure is now `clock_margin`, the least tank swing over the least swing at the pins. At tt the least passing swing is now 17.7 mV at the pins, and 1.0 V passes at every corner and crossing.
