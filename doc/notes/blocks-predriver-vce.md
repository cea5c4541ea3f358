# Blocks bench: pre-driver selector Vce above BVCEO while switching

The blocks bench (schematic) took the largest collector-emitter voltage of
every HBT in the pre-drivers and tap cells over the spacing runs of the
centre-and-edge and edge-first presets, after the start-up of each run, with
real latch chains and clock buffers driving them. The largest was always the
sign selector of the main tap's even pre-driver (`xtaps.xpe_0.xqs1`).

| Corner | Largest Vce (V) |
|---|---|
| typical | 1.52 |
| slow | 1.36 |
| fast | 1.62 |
| cold | 1.63 |

BVCEO is 1.4 V. The static figures of the pre-driver note ("tap_predriver:
selector Vce above BVCEO") were 1.40 V at typical and 1.49 V at fast, so the
switching data adds about 0.1 V on top of the static level. The cause is the
one given there: the selector emitters sit two Vbe below vcc while the
collectors sit only 0.35 V below it. Nothing was changed here.
