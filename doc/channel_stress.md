# Channel stress record

The channel bench was run outside CI at the three sign-off corners, on ten mismatch samples at tt under a second seed, with the forced offsets and at crossing corners (those of crossings/gwalock_crossings.toml that are listed), with the core extracted and the other blocks from their schematics. Every run is listed, stopped runs included. The runs were made on the sources of commit 55fe699 (channel bench and circuits as in aabce31) by these commands:

    signoff sim signoff/gwalock.toml channel --corner ss_cold,ff_hot --samples 0 -j 3
    signoff sim signoff/gwalock.toml channel --corner tt --samples 10 --seed 2 -j 3 (tt and its forced offsets)
    signoff sim crossings/gwalock_crossings.toml channel --corner slow_cold_high --samples 0 -j 1
    signoff sim crossings/gwalock_crossings.toml channel --corner slow_bcs --samples 0 -j 1
    signoff sim crossings/gwalock_crossings.toml channel --corner fast_hot_low --samples 0 -j 1
    signoff sim signoff/gwalock.toml channel --corner tt --samples 10 --seed 2 -j 3 (the samples, read from their run folders)

The counts are the calibration frame's (full scale) and the sensor frame's, written by gwalock/stress.py.

| Run | Outcome | Calibration I | Calibration Q | Sensor I | Sensor Q | Real-part error (%) | Phase error (deg) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ran through | 89 | -1 | 45 | 40 | 0.5098 | 0.1337 | 11.927 |
| ff_hot | ran through | 72 | 3 | 35 | 34 | 1.394 | 0.6272 | 22.203 |
| ss_cold vos=-0.0015 | stopped at 826.264 us |  |  |  |  |  |  |  |
| ss_cold vos=0.0015 | ran through | 89 | -2 | 46 | 39 | 1.764 | 0.8315 | 11.944 |
| ff_hot vos=-0.0015 | ran through | 72 | 3 | 35 | 35 | 1.51 | 0.2031 | 22.19 |
| ff_hot vos=0.0015 | ran through | 72 | 3 | 35 | 34 | 1.394 | 0.6272 | 22.215 |
| tt | ran through | 81 | 1 | 41 | 38 | 2.795 | 0.293 | 15.971 |
| tt vos=-0.0015 | stopped at 173.761 us |  |  |  |  |  |  |  |
| tt vos=0.0015 | ran through | 81 | 0 | 40 | 37 | 0.8312 | 0.3579 | 15.985 |
| slow_cold_high | ran through | 85 | -2 | 44 | 38 | 1.783 | 0.248 | 13.475 |
| slow_bcs | ran through | 79 | 3 | 39 | 38 | 2.658 | 0.3297 | 14.704 |
| fast_hot_low | ran through | 74 | 3 | 36 | 35 | 1.379 | 0.5394 | 20.182 |
| tt sample 20001 | stopped at 801.259 us |  |  |  |  |  |  |  |
| tt sample 20002 | ran through | 85 | 1 | 43 | 39 | 2.659 | 0.8777 | 1.660247e+01 |
| tt sample 20003 | ran through | 80 | 1 | 40 | 38 | 1.585 | 0.4041 | 1.628291e+01 |
| tt sample 20004 | ran through | 85 | 1 | 43 | 39 | 2.659 | 0.8777 | 1.608357e+01 |
| tt sample 20005 | ran through | 81 | 1 | 40 | 37 | 0.286 | 0.3494 | 1.640845e+01 |
| tt sample 20006 | stopped at 81.259 us |  |  |  |  |  |  |  |
| tt sample 20007 | ran through | 80 | 1 | 40 | 38 | 1.585 | 0.4041 | 1.600784e+01 |
| tt sample 20008 | ran through | 83 | 1 | 42 | 38 | 2.711 | 0.9636 | 1.612912e+01 |
| tt sample 20009 | ran through | 83 | 0 | 41 | 37 | 0.8014 | 0.3466 | 1.638638e+01 |
| tt sample 20010 | ran through | 80 | 1 | 40 | 38 | 1.585 | 0.4041 | 1.565532e+01 |

18 of 22 runs ran through.
Stopped or failed: ss_cold vos=-0.0015, tt vos=-0.0015, tt sample 20001, tt sample 20006.
The largest real-part error is 2.795 (tt).
The largest phase error is 0.9636 (tt sample 20008).
