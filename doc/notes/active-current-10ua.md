# Active current with a 10 uA reference

## What failed

The datasheet gives iref as 10 uA, 1.2 V over a kit rppd of 120 kohm, but the benches' fixture
(1.2 V over an rppd of w = 1 um, l = 470 um, through a cascoded PMOS mirror) gave 9.92 uA at tt.
The macro's currents follow iref, so idd_active read 2.483 mA against 2.5 mA only because the
reference was 0.8% low. With the rppd at l = 466.4 um the fixture gives 10.00 uA (operating point
at tt, 2026-12-26), and the idd bench at tt gave 2.502 mA in a copy of the tree at 8ce86bb
(extracted core). The fixture now has that length, so idd_active is judged at 10 uA.

## Cause

About 2.3 mA of the 2.5 mA goes to the two conveyors (200 uA in each of two tails and two fold
tops) and to the shared sink of about 630 uA, which together set the handover speed and the
keep-alive share. The keep-alive replicas (XMKR, a fifth of the X stage, against a copy of 0.44
of the sink) draw another 55 uA each.

## Attempts

| Change | idd at tt | Share at tt | Rest level at tt | Mean at 20 mV (tt / ss_cold / ff_hot / ss_hot) |
|---|---|---|---|---|
| none | 2.4575 mA | 0.449 | 2.63 mV | 0.955 / 0.978 / 1.039 / 0.582 |
| keep-alive replica at a tenth of the X stage (XMKR 20 um, XMKN 3.7 um, XMKS 13.9 um, limiter XMKL 8 um) | 2.4013 mA | 0.457 | 3.79 mV | 1.141 / 1.215 / 1.204 / 0.741 |

Both rows are the schematic (signoff sim of the idd, dc, share and rect benches with
`--schematic`, 2026-12-26), which reads the current about 45 uA under the extracted core. The
smaller replica saves 56 uA, but its narrower devices do not keep the ratio. The share rises by
0.008, the limiter's level falls and the rest level rises by 1.2 mV, and the 20 mV means rise
with it, which is the fault of the design note on the rest level at cold and high supply, not a
faster handover. It is left out.

## Fix

Not made yet. A smaller replica needs its sink copy resized on the extracted core for a share of
0.44, as when the share was first set (design note on the drawn sink and keep-alive copies), and its
limiter checked against the rest level. The row stands in signoff/pending.
