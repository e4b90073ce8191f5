# DCO runs and the regulator's start

## What was seen

The first tables from `locate` did not agree with themselves. At typical, fine code 128
of band 30 read 2.00030 GHz in the run over five fine codes, while fine code 130 of the
same band read 2.00249 GHz in the later, shorter run around the chosen code. The
frequency should have fallen by 0.3 MHz, not risen by 2.2 MHz. The local fine gain from
the short run came out about 4% steeper than the slope of the five-point table.

## Cause

The runs then started from an operating point in which ring1 was held low, so the
inverter that drives ring1 from ring3 pulled against the hold. The DCO drew 2.85 mA at
typical (1.86 mA at slow, 4.44 mA at fast), against 1.69 mA once it ran. The regulator
settles to the running load only slowly: VREG fell from 0.5521 to 0.5511 V over the
first 40 ns, and the frequency with it by 0.14%. A run therefore read higher the sooner
after its start it measured, and a short run differed from a long one.

## Fix

The span run, which every bench makes first, measures the DCO's current at the
operating point and its running current. The runs after it feed the difference into
VREG from VDD at the operating point, or draw it when it is negative, and remove it over
the first 100 ps while the ring starts (`preload`). The regulator then starts at its
running load. In a run at typical, VREG stays at 0.55057 V from the first nanosecond and
the frequency at code 0/0 holds within 0.01%.

The ring now starts from its metastable operating point, kicked by a small NMOS (see the
note on bench convergence), where it draws about 1.6 mA at the fast corner against
2.5 mA running, so the preload there is a draw of about 0.9 mA.

Note that your own runs of the whole IP start from the same kind of operating point,
and see the same drift unless they do the same.

## Runs

All figures are from the schematic, with the regulator on transistors, from development
runs of `locate` and of the dco bench at typical on 2026-12-20.
