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
     - 52.13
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
     - 55.19
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 55.41
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 58.42
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 50.65
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 68.96
     - schematic
     - yes
   * - fs_cold code=0.0
     - 61.69
     - schematic
     - yes
   * - fs_cold code=127.0
     - 56.92
     - schematic
     - yes
   * - fs_cold code=64.0
     - 57.49
     - schematic
     - yes
   * - fs_hot code=0.0
     - 73.93
     - schematic
     - yes
   * - fs_hot code=127.0
     - 34.21
     - schematic
     - yes
   * - fs_hot code=64.0
     - 65.24
     - schematic
     - yes
   * - sf_cold code=0.0
     - 57.32
     - schematic
     - yes
   * - sf_cold code=127.0
     - 56.78
     - schematic
     - yes
   * - sf_cold code=64.0
     - 56.7
     - schematic
     - yes
   * - sf_hot code=0.0
     - 59.64
     - schematic
     - yes
   * - sf_hot code=127.0
     - 59.98
     - schematic
     - yes
   * - sf_hot code=64.0
     - 68.84
     - schematic
     - yes
   * - ss_cold code=0.0
     - 69.82
     - schematic
     - yes
   * - ss_cold code=127.0
     - 60.52
     - schematic
     - yes
   * - ss_cold code=64.0
     - 63.83
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 69.82
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 60.52
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 63.83
     - schematic
     - yes
   * - ss_hot code=0.0
     - 58.85
     - schematic
     - yes
   * - ss_hot code=127.0
     - 49.61
     - schematic
     - yes
   * - ss_hot code=64.0
     - 54.98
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
     - 41.97
     - schematic
     - yes
   * - ff_cold code=127.0
     - 40.01
     - schematic
     - yes
   * - ff_cold code=64.0
     - 40.23
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0
     - 39.54
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 38.41
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 38.4
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 39.95
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 37.63
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 38.32
     - schematic
     - yes
   * - fs_cold code=0.0
     - 41.02
     - schematic
     - yes
   * - fs_cold code=127.0
     - 38.95
     - schematic
     - yes
   * - fs_cold code=64.0
     - 39.41
     - schematic
     - yes
   * - fs_hot code=0.0
     - 39.09
     - schematic
     - yes
   * - fs_hot code=127.0
     - 35
     - schematic
     - yes
   * - fs_hot code=64.0
     - 37.32
     - schematic
     - yes
   * - sf_cold code=0.0
     - 39.95
     - schematic
     - yes
   * - sf_cold code=127.0
     - 38.58
     - schematic
     - yes
   * - sf_cold code=64.0
     - 38.73
     - schematic
     - yes
   * - sf_hot code=0.0
     - 38.72
     - schematic
     - yes
   * - sf_hot code=127.0
     - 37.25
     - schematic
     - yes
   * - sf_hot code=64.0
     - 37.65
     - schematic
     - yes
   * - ss_cold code=0.0
     - 39.7
     - schematic
     - yes
   * - ss_cold code=127.0
     - 38.1
     - schematic
     - yes
   * - ss_cold code=64.0
     - 38.42
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 40.59
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 38.59
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 39.01
     - schematic
     - yes
   * - ss_hot code=0.0
     - 38.38
     - schematic
     - yes
   * - ss_hot code=127.0
     - 35.81
     - schematic
     - yes
   * - ss_hot code=64.0
     - 36.97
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
     - 17.51
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.8
     - 35.89
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.8
     - 12.68
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.8
     - 22.57
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.8
     - 11.81
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.8
     - 21.94
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.8
     - 17.8
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 37.21
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 12.69
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 22.52
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 12.01
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 19.73
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 17.51
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 35.89
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 12.68
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 22.57
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 11.81
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 21.94
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 12.31
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 25.81
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 13.4
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 23.32
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 10.65
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 22.4
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 12.31
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 25.81
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 13.4
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 23.32
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 10.65
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 22.4
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 18.45
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 37.11
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 18.23
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 24.15
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 17.18
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 24.57
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 18.45
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 37.11
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 18.23
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 24.15
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 17.18
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 24.57
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 13.46
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 25.95
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 17.69
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 23.79
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 16.9
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 23.52
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 13.39
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 25.46
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 17.64
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 23.72
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 16.91
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 23.43
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.8
     - 13.46
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.8
     - 25.95
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.8
     - 17.69
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.8
     - 23.79
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.8
     - 16.9
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.8
     - 23.52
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
     - 69.43
     - schematic
     - yes
   * - ff_cold cload=100p code=127.0
     - 61.49
     - schematic
     - yes
   * - ff_cold cload=100p code=64.0
     - 64.92
     - schematic
     - yes
   * - ff_cold cload=10p code=0.0
     - 88.2
     - schematic
     - yes
   * - ff_cold cload=10p code=127.0
     - 86.24
     - schematic
     - yes
   * - ff_cold cload=10p code=64.0
     - 87.13
     - schematic
     - yes
   * - ff_cold cload=33p code=0.0
     - 81.99
     - schematic
     - yes
   * - ff_cold cload=33p code=127.0
     - 77.42
     - schematic
     - yes
   * - ff_cold cload=33p code=64.0
     - 79.51
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=0.0
     - 83.14
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 77.42
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 79.77
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 89.94
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 88.51
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 89.12
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 86.74
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 83.72
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 84.99
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 80.81
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 73
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 76.18
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 88.63
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 86.49
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 87.4
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 84.45
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 79.84
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 81.8
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 69.62
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 63.61
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 66.3
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 88.16
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 86.62
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 87.33
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 82.04
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 78.56
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 80.18
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.5
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 79.69
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 81.83
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 88.7
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 87.31
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 87.93
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 85.72
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 82.71
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 84.05
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 75.76
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 68.9
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 72.18
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 89.67
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 88.25
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 88.94
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 85.38
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 82.07
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 83.71
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 77.23
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 69.2
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 72.62
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.01
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 88.21
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 89.01
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 85.85
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 81.78
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 83.61
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 76.16
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 70.93
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 73.48
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 89.77
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 88.66
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 89.2
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 85.65
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 83.14
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 84.39
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 69.87
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 63.53
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 66.52
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 88.37
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 86.85
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 87.59
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 82.34
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 78.79
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 80.54
     - schematic
     - yes
   * - ss_hot cload=100p code=0.0
     - 78.04
     - schematic
     - yes
   * - ss_hot cload=100p code=127.0
     - 72.22
     - schematic
     - yes
   * - ss_hot cload=100p code=64.0
     - 74.86
     - schematic
     - yes
   * - ss_hot cload=10p code=0.0
     - 90.11
     - schematic
     - yes
   * - ss_hot cload=10p code=127.0
     - 88.77
     - schematic
     - yes
   * - ss_hot cload=10p code=64.0
     - 89.39
     - schematic
     - yes
   * - ss_hot cload=33p code=0.0
     - 86.18
     - schematic
     - yes
   * - ss_hot cload=33p code=127.0
     - 83.23
     - schematic
     - yes
   * - ss_hot cload=33p code=64.0
     - 84.61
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
     - 15.76
     - schematic
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.62
     - 32.65
     - schematic
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.62
     - 16.11
     - schematic
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.62
     - 25.86
     - schematic
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.62
     - 12.35
     - schematic
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.62
     - 26.37
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.62
     - 15.95
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 33.96
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 16.08
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 25.87
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 12.38
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 26.45
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 15.76
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 32.65
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 16.11
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 25.86
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 12.35
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 26.37
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 10.68
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 21.15
     - schematic
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 16.02
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 26.88
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 14.41
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 26.73
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 10.68
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 21.15
     - schematic
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 16.02
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 26.88
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 14.41
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 26.73
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 17.33
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 33.95
     - schematic
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 21.62
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 27.04
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 20.57
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 28.23
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 17.33
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 33.95
     - schematic
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 21.62
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 27.04
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 20.57
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 28.23
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 19.52
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 28.3
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 20.65
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 26.81
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 20.01
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 27.21
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 19.51
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 28.32
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 20.63
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 26.81
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 20.03
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 27.13
     - schematic
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.62
     - 19.52
     - schematic
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.62
     - 28.3
     - schematic
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.62
     - 20.65
     - schematic
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.62
     - 26.81
     - schematic
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.62
     - 20.01
     - schematic
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.62
     - 27.21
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
     - 33.3
     - 43.4
     - 25.9
     - 33.6
     - 35.4
     - 25.9
     - ff_hot_low
   * - ptat_xp4
     - 26.4
     - 37.9
     - 16.6
     - 28.3
     - 22.1
     - 16.6
     - ff_hot_low
   * - ptat_xc3
     - 660.1
     - 655.5
     - 658.7
     - 721.5
     - 589.3
     - 589.3
     - fs_hot
   * - ptat_xc4
     - 182.3
     - 259.9
     - 102.0
     - 328.9
     - 27.8
     - 27.8
     - fs_hot
   * - ptat_xpb
     - 752.9
     - 754.4
     - 749.2
     - 813.8
     - 687.4
     - 687.4
     - fs_hot
   * - ptat_xpc
     - 300.3
     - 401.5
     - 201.7
     - 452.9
     - 143.4
     - 143.4
     - fs_hot
   * - ptat_xn4k
     - 356.1
     - 270.8
     - 435.6
     - 266.6
     - 444.1
     - 266.6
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
     - 770.7
     - 693.4
     - 840.9
     - 665.5
     - 870.9
     - 665.5
     - sf_hot
   * - core_xp5
     - 25.0
     - 33.9
     - 18.3
     - 26.5
     - 22.2
     - 18.3
     - ff_hot_low
   * - core_xc5
     - 130.1
     - 99.4
     - 151.6
     - 221.6
     - 28.8
     - 28.8
     - fs_hot
   * - buffer_xpb
     - 39.0
     - 49.1
     - 31.7
     - 39.4
     - 41.2
     - 31.7
     - ff_hot_low
   * - buffer_xcb
     - 586.1
     - 582.1
     - 584.2
     - 656.4
     - 506.2
     - 506.2
     - fs_hot
   * - buffer_xpv
     - 137.4
     - 113.5
     - 155.7
     - 222.8
     - 47.2
     - 47.2
     - fs_hot
   * - buffer_xp3a
     - 264.0
     - 350.1
     - 178.4
     - 407.0
     - 116.0
     - 116.0
     - fs_hot
   * - buffer_xp3b
     - 264.0
     - 350.1
     - 178.4
     - 407.0
     - 116.0
     - 116.0
     - fs_hot
   * - buffer_xp4a
     - 265.2
     - 352.7
     - 177.7
     - 408.8
     - 115.0
     - 115.0
     - fs_hot
   * - buffer_xp4b
     - 265.2
     - 352.7
     - 177.7
     - 408.8
     - 115.0
     - 115.0
     - fs_hot
   * - buffer_xnv
     - 452.4
     - 475.1
     - 430.3
     - 419.0
     - 485.6
     - 419.0
     - sf_hot
   * - buffer_xmc1a
     - 368.3
     - 281.2
     - 450.0
     - 267.3
     - 469.0
     - 267.3
     - sf_hot
   * - buffer_xmc1b
     - 368.3
     - 281.2
     - 450.0
     - 267.3
     - 469.0
     - 267.3
     - sf_hot
   * - buffer_xmc1c
     - 368.3
     - 281.2
     - 450.0
     - 267.3
     - 469.0
     - 267.3
     - sf_hot
   * - buffer_xmc1d
     - 368.3
     - 281.2
     - 450.0
     - 267.3
     - 469.0
     - 267.3
     - sf_hot
   * - buffer_xmc2a
     - 367.1
     - 278.6
     - 450.6
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2b
     - 367.1
     - 278.6
     - 450.6
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2c
     - 367.1
     - 278.6
     - 450.6
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2d
     - 367.1
     - 278.6
     - 450.6
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xm1a
     - 33.1
     - 28.3
     - 37.4
     - 37.3
     - 27.4
     - 27.4
     - fs_hot
   * - buffer_xm1b
     - 33.1
     - 28.3
     - 37.4
     - 37.3
     - 27.4
     - 27.4
     - fs_hot
   * - buffer_xm2a
     - 33.0
     - 28.2
     - 37.5
     - 37.3
     - 27.4
     - 27.4
     - fs_hot
   * - buffer_xm2b
     - 33.0
     - 28.2
     - 37.5
     - 37.3
     - 27.4
     - 27.4
     - fs_hot
   * - buffer_xnb
     - 451.5
     - 467.7
     - 435.4
     - 420.3
     - 482.6
     - 420.3
     - sf_hot
   * - buffer_xnr1
     - 480.7
     - 499.9
     - 464.3
     - 460.6
     - 501.7
     - 460.6
     - sf_hot
   * - buffer_xnr2
     - 480.7
     - 499.9
     - 464.3
     - 460.6
     - 501.7
     - 460.6
     - sf_hot
   * - buffer_xnt1
     - 471.0
     - 490.3
     - 454.5
     - 450.5
     - 492.8
     - 450.5
     - sf_hot
   * - buffer_xnt2
     - 471.0
     - 490.3
     - 454.5
     - 450.5
     - 492.8
     - 450.5
     - sf_hot
   * - buffer_xns1a
     - 579.9
     - 594.6
     - 567.7
     - 562.4
     - 597.3
     - 562.4
     - sf_hot
   * - buffer_xns1b
     - 579.9
     - 594.6
     - 567.7
     - 562.4
     - 597.3
     - 562.4
     - sf_hot
   * - buffer_xns1c
     - 579.9
     - 594.6
     - 567.7
     - 562.4
     - 597.3
     - 562.4
     - sf_hot
   * - buffer_xns1d
     - 579.9
     - 594.6
     - 567.7
     - 562.4
     - 597.3
     - 562.4
     - sf_hot
   * - buffer_xns1e
     - 579.9
     - 594.6
     - 567.7
     - 562.4
     - 597.3
     - 562.4
     - sf_hot
   * - buffer_xns2a
     - 579.9
     - 594.6
     - 567.7
     - 562.3
     - 597.4
     - 562.3
     - sf_hot
   * - buffer_xns2b
     - 579.9
     - 594.6
     - 567.7
     - 562.3
     - 597.4
     - 562.3
     - sf_hot
   * - buffer_xns2c
     - 579.9
     - 594.6
     - 567.7
     - 562.3
     - 597.4
     - 562.3
     - sf_hot
   * - buffer_xns2d
     - 579.9
     - 594.6
     - 567.7
     - 562.3
     - 597.4
     - 562.3
     - sf_hot
   * - buffer_xns2e
     - 579.9
     - 594.6
     - 567.7
     - 562.3
     - 597.4
     - 562.3
     - sf_hot
   * - buffer_xn7a
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7b
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7c
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7d
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7e
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7f
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7g
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7h
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot
   * - buffer_xn7i
     - 936.9
     - 978.4
     - 898.9
     - 880.5
     - 994.7
     - 880.5
     - sf_hot

The smallest margin of all is 16.6 mV, at ff_hot_low.
