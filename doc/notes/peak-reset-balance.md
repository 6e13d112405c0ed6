# Reset balance of the peak detector

In reset the sink must carry the pull-up's 2 uA. With a copy of the pull-up equal to it in the sink diode, the
OTA's share of that current was the mismatch between the pull-up and its copy and between the sink and its
diode, and it could have either sign. The reset level sat that current over the OTA's transconductance away
from the level at which a hold ends, where the OTA's current is zero. Ten mismatch samples of the peakblock
bench at tt spread the 60 mV step ratio from 0.895 to 1.153.

Fix: the copy is W 1.5 / L 4 against the pull-up's W 2 / L 4, so the OTA supplies about 0.5 uA into the sink
diode in reset. When PD_RST falls, the pull-up and its copy stop together and the
OTA still drives the sink, which brings Ch down until the OTA's own current is zero, the same balance at which
the armed loop ends a peak. PEAK then drops by about 10 mV and is within 0.3 mV of its armed level 0.2 us
after PD_RST falls (scratch transient of the bench at tt), well before the charge 1 us later.

The bench reads the step from PEAK's armed level 0.1 us before the pulse, because the level in reset now sits
above it by that drop. The return after PD_RST rises is still judged against the level in reset.

| Run (peakblock, schematic) | Step ratio, 60 mV | 200 mV | 600 mV | Drop after PD_RST falls |
|---|---|---|---|---|
| tt, 10 mismatch samples | 0.981 to 0.989 | 0.994 to 0.995 | 0.997 to 0.998 | 3.8 to 18.1 mV |
| tt | 0.984 | 0.994 | 0.998 | 9.6 mV |
| ss_cold | 0.990 | 0.997 | 0.998 | 10.5 mV |
| ss_hot | 0.984 | 0.995 | 0.998 | 11.5 mV |
| ff_cold | 0.983 | 0.995 | 0.998 | 7.4 mV |
| tt, SHAPED's baseline at 0.91 V | 0.984 | 0.994 | 0.998 | 9.8 mV |
| tt, SHAPED's baseline at 1.01 V | 0.984 | 0.994 | 0.998 | 9.3 mV |

The rows at 0.91 and 1.01 V were run on a scratch copy of the bench with vcm changed.

The margin is about two sigma. The drop after PD_RST falls is the OTA's share over its transconductance, 9.6 mV
at tt with a sigma of 4.9 mV over the ten samples, so roughly one part in forty would find the OTA's share
negative again. Such a part's 60 mV ratio errs by the shortfall over the OTA's transconductance, so a small
shortfall costs little. A copy of 0.6 of the pull-up raises the margin by half but gave 0.978 at tt, because the
larger drop leaves the armed level further below the balance (below).

The remaining -1.6 % at 60 mV is about 1 mV that is the same at every height. After PD_RST falls the sink's
current decays towards zero and the sink diode's gate X keeps falling slowly, while at the end of a hold SHAPED
turns and the OTA pulls X down at once. The OTA's output conductance at X moves its balance by about 20 mV per
volt of X (operating points of the loop, tt), so the armed level keeps creeping down by about 0.2 mV per us
after the release and sits below the held level's balance. These changes made it worse or broke another row:

- A copy of 0.8 of the pull-up left too little margin (60 mV ratio 0.971 to 0.989 over ten samples at tt).
- A current of about 1.2 uA pulled out of X, to stop the sink at a defined current, gave 0.993 at tt but 1.172
  at ss_cold, where the tail's headroom at 0.95 V lowers the OTA's gm and the offset that current makes
  changes with the level.
- A W 32 mirror with an L 4 pair, or a W 64 / L 4 pair, adds capacitance at X and gave 0.957 and 0.968 at
  tt. A W 4 mirror gave 0.984 to 0.991 over ten samples but left the armed loop at 0.17 V with 53 degrees
  and 28 mV of error at ss_hot.

A cascode on the OTA's mirror raises its gain at X and is the next step if the 60 mV row needs more margin.

A cascoded OTA mirror that removes most of the remaining 1 mV was tried and not taken (peak-release-creep.md).
