# Channel stress record

The channel bench was run outside CI at the three sign-off corners, on ten mismatch samples at tt under a second seed, with the forced offsets and at crossing corners (those of crossings/gwalock_crossings.toml that are listed), with the core extracted and the other blocks from their schematics. Every run is listed, stopped runs included. The runs were made on the sources of commit c12ae26 by these commands:

    signoff sim signoff/gwalock.toml channel --corner ss_cold,ff_hot --samples 0
    signoff sim signoff/gwalock.toml channel --corner tt --samples 10 --seed 2
    signoff sim crossings/gwalock_crossings.toml channel --corner slow_cold_high,fast_hot_low,slow_bcs,fast_wcs --samples 0
    signoff sim signoff/gwalock.toml channel --corner tt --samples 10 --seed 2

The counts are the calibration frame's (full scale) and the sensor frame's, written by gwalock/stress.py.

| Run | Outcome | Calibration I | Calibration Q | Sensor I | Sensor Q | Real-part error (%) | Phase error (deg) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ran through | 87 | -3 | 45 | 39 | 0.6469 | 0.4784 | 11.676 |
| ff_hot | ran through | 69 | 2 | 34 | 33 | 1.652 | 0.07368 | 21.915 |
| ss_cold vos=-0.0015 | stopped at 213.762 us |  |  |  |  |  |  |  |
| ss_cold vos=0.0015 | ran through | 87 | -2 | 44 | 39 | 0.5595 | 0.4586 | 11.692 |
| ff_hot vos=-0.0015 | stopped at 566.264 us |  |  |  |  |  |  |  |
| ff_hot vos=0.0015 | ran through | 69 | 2 | 34 | 33 | 1.652 | 0.07368 | 21.928 |
| tt | stopped at 71.260 us |  |  |  |  |  |  |  |
| tt vos=-0.0015 | stopped at 431.260 us |  |  |  |  |  |  |  |
| tt vos=0.0015 | ran through | 80 | 0 | 39 | 37 | 2.102 | 1.082 | 15.712 |
| slow_cold_high | ran through | 84 | -2 | 43 | 37 | 0.6359 | 0.3362 | 13.222 |
| fast_hot_low | ran through | 72 | 2 | 34 | 34 | 2.611 | 0.9979 | 19.933 |
| slow_bcs | stopped at 521.268 us |  |  |  |  |  |  |  |
| fast_wcs | ran through | 78 | -1 | 39 | 35 | 0.7632 | 0.2295 | 17.726 |
| tt sample 20001 | ran through | 84 | 0 | 42 | 38 | 0.4084 | 0.2733 | 1.538917e+01 |
| tt sample 20002 | stopped at 157.502 us |  |  |  |  |  |  |  |
| tt sample 20003 | ran through | 78 | 0 | 39 | 36 | 0.4084 | 0.2984 | 1.607582e+01 |
| tt sample 20004 | stopped at 523.760 us |  |  |  |  |  |  |  |
| tt sample 20005 | ran through | 79 | 1 | 39 | 37 | 0.3119 | 0.3564 | 1.463139e+01 |
| tt sample 20006 | stopped at 816.260 us |  |  |  |  |  |  |  |
| tt sample 20007 | stopped at 363.760 us |  |  |  |  |  |  |  |
| tt sample 20008 | stopped at 76.260 us |  |  |  |  |  |  |  |
| tt sample 20009 | stopped at 521.260 us |  |  |  |  |  |  |  |
| tt sample 20010 | ran through | 78 | 0 | 39 | 35 | 0.4084 | 0.505 | 1.516409e+01 |

12 of 23 runs ran through.
Stopped or failed: ss_cold vos=-0.0015, ff_hot vos=-0.0015, tt, tt vos=-0.0015, slow_bcs, tt sample 20002, tt sample 20004, tt sample 20006, tt sample 20007, tt sample 20008, tt sample 20009.
The largest real-part error is 2.611 (fast_hot_low).
The largest phase error is 1.082 (tt vos=0.0015).
