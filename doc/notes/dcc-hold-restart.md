# Corrector: restart transient of a tail-switched OTA

The first corrector froze its integrator by switching off the OTA's tail current while `active` was low. Started from rest at tt in divide by 1 with 55% duty, `trim` rose by 6 mV over the first 17 ns after `active` rose, where it had to fall at about 1 V/µs. At 54.9% duty it drifted the wrong way, and at 43.5% it hardly moved.

Cause: with the tail off, the OTA's common source node floats up to about 0.7 V, and with about 1.5 µA of tail current it took most of 20 ns to return to 0.36 V, while the mirror's diode node moved with it. Until both had settled the output current followed the OTA's own recovery, not its inputs. Every restart after a mode change or a reset gave such a transient, and the 20 ns runs that the duty benches use to find the corrector's rest saw nothing else.

Fix: the OTA runs at all times on a tail of 1 to 2 µA, with smaller input devices (2/1 µm) and mirror devices (1/1 µm), and the hold acts at its output. While `run` is low, a transmission gate leaves `trim` on its 0.4 pF capacitor and a second gate parks the OTA's output on the mirror's diode node, where it sits balanced. `run` rises 6.5 to 13.5 ns after `active` (ff to ss), once the low-pass has recovered, and falls with it. From rest the drift then followed the duty at once: -3.1, +2.5 and +0.008 V/µs for trim at 0.90, 0.75 and 0.818 V at tt in divide by 1 (`signoff sim` of the `outdiv` bench on the schematic, with the first sizes of the fix: a 0.1 pF low-pass capacitor and a 37 kΩ delay resistor, which became 50 fF and 55 kΩ in the note "Corrector: low-pass still recovering in the rest window at ss").

The first bias for that tail was a diode-connected PMOS over a diode-connected NMOS. At ss and -40 °C their thresholds add up to nearly the whole 1.71 V supply, and the stack carried 42 nA against 0.5 µA at ss and 125 °C. The rest search then found no rest in divide by 1 slow and cold within six runs (73.9%), since the drift hardly changed with trim. The bias is now a long PMOS (0.42/8 µm) with its gate on vss into the diode-connected NMOS, which carries 1.0 µA slow and cold and 2.1 µA at ff.
