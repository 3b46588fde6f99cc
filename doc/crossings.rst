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
     - 55.59
     - schematic
     - yes
   * - ff_cold code=127.0
     - 52.05
     - schematic
     - yes
   * - ff_cold code=64.0
     - 53.63
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0
     - 54.17
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 54.98
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 55.39
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 58.45
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 49.08
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 69.32
     - schematic
     - yes
   * - fs_cold code=0.0
     - 61.25
     - schematic
     - yes
   * - fs_cold code=127.0
     - 58.02
     - schematic
     - yes
   * - fs_cold code=64.0
     - 57.1
     - schematic
     - yes
   * - fs_hot code=0.0
     - 73.25
     - schematic
     - yes
   * - fs_hot code=127.0
     - 32.76
     - schematic
     - yes
   * - fs_hot code=64.0
     - 65.63
     - schematic
     - yes
   * - sf_cold code=0.0
     - 57.36
     - schematic
     - yes
   * - sf_cold code=127.0
     - 55.88
     - schematic
     - yes
   * - sf_cold code=64.0
     - 56.74
     - schematic
     - yes
   * - sf_hot code=0.0
     - 59.7
     - schematic
     - yes
   * - sf_hot code=127.0
     - 57.75
     - schematic
     - yes
   * - sf_hot code=64.0
     - 69.37
     - schematic
     - yes
   * - ss_cold code=0.0
     - 68.77
     - schematic
     - yes
   * - ss_cold code=127.0
     - 62.11
     - schematic
     - yes
   * - ss_cold code=64.0
     - 63.04
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 68.77
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 62.11
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 63.04
     - schematic
     - yes
   * - ss_hot code=0.0
     - 58.59
     - schematic
     - yes
   * - ss_hot code=127.0
     - 46.96
     - schematic
     - yes
   * - ss_hot code=64.0
     - 54.77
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
     - 38.18
     - schematic
     - yes
   * - ff_cold code=127.0
     - 38.81
     - schematic
     - yes
   * - ff_cold code=64.0
     - 38.37
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0
     - 33.25
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 36.47
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 35.48
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 34.59
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 35.83
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 36
     - schematic
     - yes
   * - fs_cold code=0.0
     - 37.67
     - schematic
     - yes
   * - fs_cold code=127.0
     - 37.37
     - schematic
     - yes
   * - fs_cold code=64.0
     - 37.33
     - schematic
     - yes
   * - fs_hot code=0.0
     - 34.5
     - schematic
     - yes
   * - fs_hot code=127.0
     - 31.47
     - schematic
     - yes
   * - fs_hot code=64.0
     - 34.59
     - schematic
     - yes
   * - sf_cold code=0.0
     - 35.59
     - schematic
     - yes
   * - sf_cold code=127.0
     - 36.87
     - schematic
     - yes
   * - sf_cold code=64.0
     - 36.38
     - schematic
     - yes
   * - sf_hot code=0.0
     - 32.7
     - schematic
     - yes
   * - sf_hot code=127.0
     - 34.96
     - schematic
     - yes
   * - sf_hot code=64.0
     - 34.87
     - schematic
     - yes
   * - ss_cold code=0.0
     - 35.82
     - schematic
     - yes
   * - ss_cold code=127.0
     - 36.1
     - schematic
     - yes
   * - ss_cold code=64.0
     - 35.93
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 37.2
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 36.95
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 36.93
     - schematic
     - yes
   * - ss_hot code=0.0
     - 33.27
     - schematic
     - yes
   * - ss_hot code=127.0
     - 32.1
     - schematic
     - yes
   * - ss_hot code=64.0
     - 33.91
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
     - 15.02
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.8
     - 40.35
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.8
     - 12.76
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.8
     - 22.68
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.8
     - 9.751
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.8
     - 21.91
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.8
     - 15.03
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 41.32
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 12.77
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 22.58
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 10.18
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 22.41
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 15.02
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 40.35
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 12.76
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 22.68
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 9.751
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 21.91
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 10.04
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 34.55
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 13.39
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 23.41
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 10.78
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 21.24
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 10.04
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 34.55
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 13.39
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 23.41
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 10.78
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 21.24
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 12.99
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 38.04
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 18.26
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 24.15
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 17.31
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 24.64
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 12.99
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 38.04
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 18.26
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 24.15
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 17.31
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 24.64
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 13.55
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 31.74
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 17.61
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 23.8
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 16.9
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 23.49
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 12.97
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 30.12
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 17.65
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 23.8
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 16.9
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 23.49
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.8
     - 13.55
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.8
     - 31.74
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.8
     - 17.61
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.8
     - 23.8
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.8
     - 16.9
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.8
     - 23.49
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
     - 71.51
     - schematic
     - yes
   * - ff_cold cload=100p code=127.0
     - 63.62
     - schematic
     - yes
   * - ff_cold cload=100p code=64.0
     - 67.07
     - schematic
     - yes
   * - ff_cold cload=10p code=0.0
     - 89.57
     - schematic
     - yes
   * - ff_cold cload=10p code=127.0
     - 87.87
     - schematic
     - yes
   * - ff_cold cload=10p code=64.0
     - 88.64
     - schematic
     - yes
   * - ff_cold cload=33p code=0.0
     - 83.63
     - schematic
     - yes
   * - ff_cold cload=33p code=127.0
     - 79.38
     - schematic
     - yes
   * - ff_cold cload=33p code=64.0
     - 81.33
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=0.0
     - 83.86
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 78.71
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 80.84
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 90.7
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 89.7
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 90.12
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 87.53
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 85
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 86.07
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 81.69
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 74.36
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 77.47
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 89.51
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 87.8
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 88.55
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 85.43
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 81.29
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 83.11
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 71.69
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 65.53
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 68.35
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 89.6
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 88.27
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 88.89
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 83.78
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 80.5
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 82.05
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.97
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 80.37
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 82.54
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 89.51
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 88.41
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 88.95
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 86.44
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 83.69
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 85.02
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 77.71
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 70.37
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 74.24
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 90.88
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 89.62
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 90.28
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 86.84
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 83.56
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 85.33
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 79.02
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 70.3
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 74.71
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.91
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 89.35
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 90.15
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 87.05
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 82.97
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 85.11
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 78.12
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 72.2
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 75.44
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 91.05
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 90.03
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 90.58
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 87.18
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 84.58
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 86.02
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 72.17
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 64.7
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 68.67
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 89.81
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 88.35
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 89.13
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 84.16
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 80.37
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 82.44
     - schematic
     - yes
   * - ss_hot cload=100p code=0.0
     - 79.83
     - schematic
     - yes
   * - ss_hot cload=100p code=127.0
     - 73.07
     - schematic
     - yes
   * - ss_hot cload=100p code=64.0
     - 76.81
     - schematic
     - yes
   * - ss_hot cload=10p code=0.0
     - 91.08
     - schematic
     - yes
   * - ss_hot cload=10p code=127.0
     - 89.86
     - schematic
     - yes
   * - ss_hot cload=10p code=64.0
     - 90.54
     - schematic
     - yes
   * - ss_hot cload=33p code=0.0
     - 87.44
     - schematic
     - yes
   * - ss_hot cload=33p code=127.0
     - 84.3
     - schematic
     - yes
   * - ss_hot cload=33p code=64.0
     - 86.08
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
     - 15.85
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.62
     - 39.78
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.62
     - 15.9
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.62
     - 25.87
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.62
     - 12.39
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.62
     - 26.34
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.62
     - 15.88
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 40.68
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 15.93
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 25.82
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 12.95
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 26.34
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 15.85
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 39.78
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 15.9
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 25.87
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 12.39
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 26.34
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 12.54
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 29.81
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 16.03
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 27
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 14.3
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 26.77
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 12.54
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 29.81
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 16.03
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 27
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 14.3
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 26.77
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 18.04
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 49.79
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 21.6
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 27.15
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 20.54
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 28.42
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 18.04
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 49.79
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 21.6
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 27.15
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 20.54
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 28.42
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 19.39
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 41.1
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 20.59
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 26.91
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 19.96
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 27.14
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 19.37
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 39.38
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 20.57
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 26.85
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 19.9
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 27.24
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.62
     - 19.39
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.62
     - 41.1
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.62
     - 20.59
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.62
     - 26.91
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.62
     - 19.96
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.62
     - 27.14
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
     - 35.2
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
     - 652.2
     - 647.4
     - 650.9
     - 713.4
     - 581.6
     - 581.6
     - fs_hot
   * - ptat_xc4
     - 182.4
     - 260.0
     - 102.1
     - 329.0
     - 27.9
     - 27.9
     - fs_hot
   * - ptat_xpb
     - 744.9
     - 746.1
     - 741.2
     - 805.6
     - 679.6
     - 679.6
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
     - 348.2
     - 262.7
     - 427.7
     - 258.5
     - 436.5
     - 258.5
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
     - 762.8
     - 685.3
     - 833.1
     - 657.4
     - 863.2
     - 657.4
     - sf_hot
   * - core_xp5
     - 24.6
     - 33.5
     - 18.0
     - 26.3
     - 21.3
     - 18.0
     - ff_hot_low
   * - core_xc5
     - 122.3
     - 91.4
     - 143.9
     - 213.6
     - 21.5
     - 21.5
     - fs_hot
   * - buffer_xpb
     - 109.4
     - 114.3
     - 107.5
     - 106.0
     - 116.0
     - 106.0
     - sf_hot
   * - buffer_xcb
     - 522.5
     - 522.8
     - 516.0
     - 595.2
     - 439.8
     - 439.8
     - fs_hot
   * - buffer_xpd
     - 215.9
     - 301.3
     - 130.6
     - 357.7
     - 68.7
     - 68.7
     - fs_hot
   * - buffer_xpv
     - 149.7
     - 114.5
     - 178.8
     - 225.9
     - 67.9
     - 67.9
     - fs_hot
   * - buffer_xp3a
     - 264.8
     - 350.8
     - 179.3
     - 407.9
     - 116.8
     - 116.8
     - fs_hot
   * - buffer_xp3b
     - 264.8
     - 350.8
     - 179.3
     - 407.9
     - 116.8
     - 116.8
     - fs_hot
   * - buffer_xp4a
     - 265.7
     - 353.1
     - 178.3
     - 409.4
     - 115.5
     - 115.5
     - fs_hot
   * - buffer_xp4b
     - 265.7
     - 353.1
     - 178.3
     - 409.4
     - 115.5
     - 115.5
     - fs_hot
   * - buffer_xnv
     - 484.8
     - 508.7
     - 461.4
     - 449.4
     - 520.4
     - 449.4
     - sf_hot
   * - buffer_xmc1
     - 241.1
     - 150.9
     - 324.6
     - 151.9
     - 327.5
     - 150.9
     - ss_hot
   * - buffer_xmc2
     - 240.2
     - 148.6
     - 325.5
     - 150.4
     - 328.8
     - 148.6
     - ss_hot
   * - buffer_xnb
     - 451.9
     - 468.1
     - 435.9
     - 420.8
     - 483.0
     - 420.8
     - sf_hot
   * - buffer_xnd
     - 1156.4
     - 1077.6
     - 1233.6
     - 1025.9
     - 1289.5
     - 1025.9
     - sf_hot
   * - buffer_xnr1
     - 478.9
     - 497.3
     - 463.4
     - 457.9
     - 501.5
     - 457.9
     - sf_hot
   * - buffer_xnr2
     - 478.9
     - 497.3
     - 463.4
     - 457.9
     - 501.5
     - 457.9
     - sf_hot
   * - buffer_xnt1
     - 471.3
     - 491.1
     - 454.5
     - 450.5
     - 493.5
     - 450.5
     - sf_hot
   * - buffer_xnt2
     - 471.3
     - 491.1
     - 454.5
     - 450.5
     - 493.5
     - 450.5
     - sf_hot
   * - buffer_xns1a
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.4
     - 634.7
     - sf_hot
   * - buffer_xns1b
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.4
     - 634.7
     - sf_hot
   * - buffer_xns1c
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.4
     - 634.7
     - sf_hot
   * - buffer_xns1d
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.4
     - 634.7
     - sf_hot
   * - buffer_xns1e
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.4
     - 634.7
     - sf_hot
   * - buffer_xns2a
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.5
     - 634.7
     - sf_hot
   * - buffer_xns2b
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.5
     - 634.7
     - sf_hot
   * - buffer_xns2c
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.5
     - 634.7
     - sf_hot
   * - buffer_xns2d
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.5
     - 634.7
     - sf_hot
   * - buffer_xns2e
     - 662.8
     - 681.1
     - 648.0
     - 634.7
     - 693.5
     - 634.7
     - sf_hot
   * - buffer_xn7a
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7b
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7c
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7d
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7e
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7f
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7g
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7h
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot
   * - buffer_xn7i
     - 935.9
     - 977.6
     - 897.9
     - 879.6
     - 993.7
     - 879.6
     - sf_hot

The smallest margin of all is 16.5 mV, at ff_hot_low.
