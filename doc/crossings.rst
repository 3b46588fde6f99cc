Crossings
=========

These figures come from ``make crossings``, which runs the shortest bench of each block
once at the crossings of the specification's ranges, outside CI. The corners are defined in
``benches/crossings.toml``: ss_cold, ff_hot_low, ss_cold_caplow, ff_hot_caphigh, sf_cold, fs_cold, sf_hot, fs_hot, ss_hot, ff_cold.
The netlist column is the sign-off's own label. In all 240 runs utr_refcore, utr_buffer
and utr_startup are the extractions of their drawn layouts and utr_power and the top level are
schematics, as the cells file of every run folder shows. The startup rows set their own
supply and temperature, so the names
ending in _cold and _hot give the same startup figures at each of -40 and 125 C.

270 values were read, and 0 miss the limit of their row.

psrr_dc (at least 30 dB)
------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_cold code=0.0
     - 55.6
     - schematic
     - yes
   * - ff_cold code=127.0
     - 52.06
     - schematic
     - yes
   * - ff_cold code=64.0
     - 53.64
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0
     - 54.21
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 55.01
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 55.41
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 58.48
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 49.07
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 69.36
     - schematic
     - yes
   * - fs_cold code=0.0
     - 61.24
     - schematic
     - yes
   * - fs_cold code=127.0
     - 57.96
     - schematic
     - yes
   * - fs_cold code=64.0
     - 57.1
     - schematic
     - yes
   * - fs_hot code=0.0
     - 72.98
     - schematic
     - yes
   * - fs_hot code=127.0
     - 32.79
     - schematic
     - yes
   * - fs_hot code=64.0
     - 66.2
     - schematic
     - yes
   * - sf_cold code=0.0
     - 57.38
     - schematic
     - yes
   * - sf_cold code=127.0
     - 55.93
     - schematic
     - yes
   * - sf_cold code=64.0
     - 56.75
     - schematic
     - yes
   * - sf_hot code=0.0
     - 59.72
     - schematic
     - yes
   * - sf_hot code=127.0
     - 57.8
     - schematic
     - yes
   * - sf_hot code=64.0
     - 69.4
     - schematic
     - yes
   * - ss_cold code=0.0
     - 68.74
     - schematic
     - yes
   * - ss_cold code=127.0
     - 62.04
     - schematic
     - yes
   * - ss_cold code=64.0
     - 63.03
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 68.74
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 62.04
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 63.03
     - schematic
     - yes
   * - ss_hot code=0.0
     - 58.58
     - schematic
     - yes
   * - ss_hot code=127.0
     - 47.03
     - schematic
     - yes
   * - ss_hot code=64.0
     - 54.78
     - schematic
     - yes

psrr_100k (at least 20 dB)
--------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_cold code=0.0
     - 41.94
     - schematic
     - yes
   * - ff_cold code=127.0
     - 40.11
     - schematic
     - yes
   * - ff_cold code=64.0
     - 40.3
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0
     - 39.48
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 38.47
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 38.56
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 39.98
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 29.55
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 37.57
     - schematic
     - yes
   * - fs_cold code=0.0
     - 41.07
     - schematic
     - yes
   * - fs_cold code=127.0
     - 35.95
     - schematic
     - yes
   * - fs_cold code=64.0
     - 39.15
     - schematic
     - yes
   * - fs_hot code=0.0
     - 38.92
     - schematic
     - yes
   * - fs_hot code=127.0
     - 24.85
     - schematic
     - yes
   * - fs_hot code=64.0
     - 30.98
     - schematic
     - yes
   * - sf_cold code=0.0
     - 40.01
     - schematic
     - yes
   * - sf_cold code=127.0
     - 38.41
     - schematic
     - yes
   * - sf_cold code=64.0
     - 38.81
     - schematic
     - yes
   * - sf_hot code=0.0
     - 38.86
     - schematic
     - yes
   * - sf_hot code=127.0
     - 30.44
     - schematic
     - yes
   * - sf_hot code=64.0
     - 37.46
     - schematic
     - yes
   * - ss_cold code=0.0
     - 39.83
     - schematic
     - yes
   * - ss_cold code=127.0
     - 36.74
     - schematic
     - yes
   * - ss_cold code=64.0
     - 38.39
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 40.72
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 37.47
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 38.99
     - schematic
     - yes
   * - ss_hot code=0.0
     - 38.46
     - schematic
     - yes
   * - ss_hot code=127.0
     - 23.61
     - schematic
     - yes
   * - ss_hot code=64.0
     - 33.16
     - schematic
     - yes

startup (at most 50 us)
-----------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_cold code=0.0 temp=-40 vdd=1.8
     - 17.03
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.8
     - 34.9
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.8
     - 12.83
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.8
     - 22.5
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.8
     - 11.56
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.8
     - 22.08
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.8
     - 17.31
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 36
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 12.81
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 22.69
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 11.7
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 21.79
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 17.03
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 34.9
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 12.83
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 22.5
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 11.56
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 22.08
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 11.83
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 25.56
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 13.43
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 23.44
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 10.77
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 22.36
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 11.83
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 25.56
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 13.43
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 23.44
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 10.77
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 22.36
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 17.8
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 36.51
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 18.21
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 24.18
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 17.22
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 24.68
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 17.8
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 36.51
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 18.21
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 24.18
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 17.22
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 24.68
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 13.13
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 25.35
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 17.72
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 23.84
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 16.91
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 23.53
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 13.23
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 24.84
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 17.68
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 23.82
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 16.89
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 23.54
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.8
     - 13.13
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.8
     - 25.35
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.8
     - 17.72
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.8
     - 23.84
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.8
     - 16.91
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.8
     - 23.53
     - schematic
     - yes

pm (at least 50 deg)
--------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_cold cload=100p code=0.0
     - 71.64
     - schematic
     - yes
   * - ff_cold cload=100p code=127.0
     - 63.91
     - schematic
     - yes
   * - ff_cold cload=100p code=64.0
     - 67.29
     - schematic
     - yes
   * - ff_cold cload=10p code=0.0
     - 89.23
     - schematic
     - yes
   * - ff_cold cload=10p code=127.0
     - 87.57
     - schematic
     - yes
   * - ff_cold cload=10p code=64.0
     - 88.31
     - schematic
     - yes
   * - ff_cold cload=33p code=0.0
     - 83.47
     - schematic
     - yes
   * - ff_cold cload=33p code=127.0
     - 79.35
     - schematic
     - yes
   * - ff_cold cload=33p code=64.0
     - 81.22
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=0.0
     - 83.83
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 78.71
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 80.82
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 90.41
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 89.36
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 89.79
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 87.35
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 84.8
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 85.87
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 81.72
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 74.1
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 77.52
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 89.22
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 87.43
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 88.24
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 85.28
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 80.96
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 82.97
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 71.82
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 65.56
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 68.53
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 89.29
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 87.93
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 88.57
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 83.63
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 80.3
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 81.93
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.99
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 80.07
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 82.49
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 89.25
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 88.1
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 88.65
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 86.32
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 83.35
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 84.83
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 77.72
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 70.01
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 74.34
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 90.57
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 89.2
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 89.96
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 86.63
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 83.18
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 85.15
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 78.97
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 69.42
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 74.72
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.58
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 88.83
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 89.8
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 86.81
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 82.29
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 84.88
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 78.12
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 71.39
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 75.45
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 90.74
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 89.56
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 90.25
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 86.97
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 84
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 85.8
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 72.29
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 63.93
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 68.82
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 89.49
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 87.86
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 88.81
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 84
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 79.78
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 82.3
     - schematic
     - yes
   * - ss_hot cload=100p code=0.0
     - 79.76
     - schematic
     - yes
   * - ss_hot cload=100p code=127.0
     - 72.06
     - schematic
     - yes
   * - ss_hot cload=100p code=64.0
     - 76.65
     - schematic
     - yes
   * - ss_hot cload=10p code=0.0
     - 90.76
     - schematic
     - yes
   * - ss_hot cload=10p code=127.0
     - 89.4
     - schematic
     - yes
   * - ss_hot cload=10p code=64.0
     - 90.18
     - schematic
     - yes
   * - ss_hot cload=33p code=0.0
     - 87.2
     - schematic
     - yes
   * - ss_hot cload=33p code=127.0
     - 83.57
     - schematic
     - yes
   * - ss_hot cload=33p code=64.0
     - 85.78
     - schematic
     - yes

startup_low_supply (at most 50 us)
----------------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_cold code=0.0 temp=-40 vdd=1.62
     - 15.47
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.62
     - 31.84
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.62
     - 16.16
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.62
     - 25.91
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.62
     - 12.32
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.62
     - 26.26
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.62
     - 15.82
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 33.05
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 16.15
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 25.79
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 12.42
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 26.26
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 15.47
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 31.84
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 16.16
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 25.91
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 12.32
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 26.26
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 11.36
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 21.28
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 16.2
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 27.04
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 14.49
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 26.86
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 11.36
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 21.28
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 16.2
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 27.04
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 14.49
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 26.86
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 24.57
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 33.59
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 26.34
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 27.16
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 25.43
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 28.3
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 24.57
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 33.59
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 26.34
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 27.16
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 25.43
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 28.3
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 19.63
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 28.35
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 20.71
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 27
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 20.11
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 27.26
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 19.58
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 28.38
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 20.72
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 26.91
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 20.06
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 27.25
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.62
     - 19.63
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.62
     - 28.35
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.62
     - 20.71
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.62
     - 27
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.62
     - 20.11
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.62
     - 27.26
     - schematic
     - yes

Headroom at 1.62 V, 125 C and code 127
--------------------------------------

Each value is VDS - VDSAT of a bias or cascode device in mV (magnitudes for PMOS), from an
operating point of the schematic cells at 1.62 V, 125 C and code 127 (``benches/headroom.sp``).
The schematic is used because the extraction renames the devices. A negative value means that
the device is out of saturation. The names give the block and the instance.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ff_hot_low
     - sf_hot
     - fs_hot
     - Smallest
     - Where
   * - ptat_xp3
     - 33.1
     - 43.2
     - 25.8
     - 33.4
     - 35.3
     - 25.8
     - ff_hot_low
   * - ptat_xp4
     - 26.3
     - 37.9
     - 16.5
     - 28.3
     - 22.0
     - 16.5
     - ff_hot_low
   * - ptat_xc3
     - 652.5
     - 647.8
     - 651.3
     - 713.8
     - 581.9
     - 581.9
     - fs_hot
   * - ptat_xc4
     - 182.4
     - 260.0
     - 102.1
     - 328.9
     - 27.9
     - 27.9
     - fs_hot
   * - ptat_xpb
     - 745.3
     - 746.5
     - 741.6
     - 806.0
     - 680.0
     - 680.0
     - fs_hot
   * - ptat_xpc
     - 300.2
     - 401.4
     - 201.7
     - 452.9
     - 143.4
     - 143.4
     - fs_hot
   * - ptat_xn4k
     - 348.5
     - 263.0
     - 428.1
     - 258.9
     - 436.9
     - 258.9
     - sf_hot
   * - ptat_xnbd
     - 448.1
     - 464.1
     - 432.2
     - 416.9
     - 479.1
     - 416.9
     - sf_hot
   * - ptat_xnbc
     - 763.2
     - 685.6
     - 833.5
     - 657.8
     - 863.6
     - 657.8
     - sf_hot
   * - core_xp5
     - 24.7
     - 33.5
     - 18.0
     - 26.3
     - 21.3
     - 18.0
     - ff_hot_low
   * - core_xc5
     - 122.7
     - 91.8
     - 144.3
     - 214.0
     - 21.8
     - 21.8
     - fs_hot
   * - buffer_xpb
     - 38.8
     - 48.9
     - 31.6
     - 39.2
     - 41.0
     - 31.6
     - ff_hot_low
   * - buffer_xcb
     - 578.6
     - 574.3
     - 576.7
     - 648.7
     - 498.9
     - 498.9
     - fs_hot
   * - buffer_xpv
     - -78.8
     - -94.6
     - -67.3
     - -22.5
     - -143.2
     - -143.2
     - fs_hot
   * - buffer_xcv
     - -187.9
     - -213.1
     - -169.2
     - -101.5
     - -279.8
     - -279.8
     - fs_hot
   * - buffer_xp3a
     - 264.1
     - 350.2
     - 178.5
     - 407.2
     - 116.2
     - 116.2
     - fs_hot
   * - buffer_xp3b
     - 264.1
     - 350.2
     - 178.5
     - 407.2
     - 116.2
     - 116.2
     - fs_hot
   * - buffer_xp4a
     - 265.0
     - 352.5
     - 177.5
     - 408.5
     - 114.8
     - 114.8
     - fs_hot
   * - buffer_xp4b
     - 265.0
     - 352.5
     - 177.5
     - 408.5
     - 114.8
     - 114.8
     - fs_hot
   * - buffer_xnv
     - 487.0
     - 511.7
     - 462.4
     - 452.4
     - 520.3
     - 452.4
     - sf_hot
   * - buffer_xmc1
     - 229.8
     - 139.6
     - 316.5
     - 127.9
     - 339.7
     - 127.9
     - sf_hot
   * - buffer_xmc2
     - 228.9
     - 137.4
     - 317.5
     - 126.5
     - 341.1
     - 126.5
     - sf_hot
   * - buffer_xnb
     - 451.5
     - 467.7
     - 435.4
     - 420.3
     - 482.5
     - 420.3
     - sf_hot
   * - buffer_xnr1
     - 474.9
     - 492.4
     - 459.5
     - 457.2
     - 492.4
     - 457.2
     - sf_hot
   * - buffer_xnr2
     - 474.9
     - 492.4
     - 459.5
     - 457.2
     - 492.4
     - 457.2
     - sf_hot
   * - buffer_xnt1
     - 473.2
     - 492.7
     - 456.5
     - 452.5
     - 495.0
     - 452.5
     - sf_hot
   * - buffer_xnt2
     - 473.2
     - 492.7
     - 456.5
     - 452.5
     - 495.0
     - 452.5
     - sf_hot
   * - buffer_xns1a
     - 677.8
     - 695.5
     - 660.4
     - 661.9
     - 685.4
     - 660.4
     - ff_hot_low
   * - buffer_xns1b
     - 677.8
     - 695.5
     - 660.4
     - 661.9
     - 685.4
     - 660.4
     - ff_hot_low
   * - buffer_xns1c
     - 677.8
     - 695.5
     - 660.4
     - 661.9
     - 685.4
     - 660.4
     - ff_hot_low
   * - buffer_xns1d
     - 677.8
     - 695.5
     - 660.4
     - 661.9
     - 685.4
     - 660.4
     - ff_hot_low
   * - buffer_xns1e
     - 677.8
     - 695.5
     - 660.4
     - 661.9
     - 685.4
     - 660.4
     - ff_hot_low
   * - buffer_xns2a
     - 677.8
     - 695.4
     - 660.4
     - 661.9
     - 685.5
     - 660.4
     - ff_hot_low
   * - buffer_xns2b
     - 677.8
     - 695.4
     - 660.4
     - 661.9
     - 685.5
     - 660.4
     - ff_hot_low
   * - buffer_xns2c
     - 677.8
     - 695.4
     - 660.4
     - 661.9
     - 685.5
     - 660.4
     - ff_hot_low
   * - buffer_xns2d
     - 677.8
     - 695.4
     - 660.4
     - 661.9
     - 685.5
     - 660.4
     - ff_hot_low
   * - buffer_xns2e
     - 677.8
     - 695.4
     - 660.4
     - 661.9
     - 685.5
     - 660.4
     - ff_hot_low
   * - buffer_xn7a
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7b
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7c
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7d
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7e
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7f
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7g
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7h
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot
   * - buffer_xn7i
     - 936.8
     - 978.3
     - 898.9
     - 880.5
     - 994.5
     - 880.5
     - sf_hot

The smallest margin of all is -279.8 mV, at fs_hot.
