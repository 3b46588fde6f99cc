Crossings
=========

These figures come from ``make crossings``, which runs the shortest bench of each block
once at the crossings of the specification's ranges, outside CI. The corners are defined in
``benches/crossings.toml``: ss_cold, ff_hot_low, ss_cold_caplow, ff_hot_caphigh, sf_cold, fs_cold, sf_hot, fs_hot.
The netlist column is the sign-off's own label. In all 192 runs utr_refcore, utr_buffer
and utr_startup are the extractions of their drawn layouts and utr_power and the top level are
schematics, as the cells file of every run folder shows. The startup rows set their own
supply and temperature, so the names
ending in _cold and _hot give the same startup figures at each of -40 and 125 C.

216 values were read, and 16 miss the limit of their row.

psrr_dc (at least 30 dB)
------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_hot_caphigh code=0.0
     - 49.25
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 48.17
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 50.02
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 47.69
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 41.8
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 48.27
     - schematic
     - yes
   * - fs_cold code=0.0
     - 51.25
     - schematic
     - yes
   * - fs_cold code=127.0
     - 45.53
     - schematic
     - yes
   * - fs_cold code=64.0
     - 49.01
     - schematic
     - yes
   * - fs_hot code=0.0
     - 48.85
     - schematic
     - yes
   * - fs_hot code=127.0
     - 35.87
     - schematic
     - yes
   * - fs_hot code=64.0
     - 47.47
     - schematic
     - yes
   * - sf_cold code=0.0
     - 47.27
     - schematic
     - yes
   * - sf_cold code=127.0
     - 43.15
     - schematic
     - yes
   * - sf_cold code=64.0
     - 45.25
     - schematic
     - yes
   * - sf_hot code=0.0
     - 44.73
     - schematic
     - yes
   * - sf_hot code=127.0
     - 43.13
     - schematic
     - yes
   * - sf_hot code=64.0
     - 47.11
     - schematic
     - yes
   * - ss_cold code=0.0
     - 48.15
     - schematic
     - yes
   * - ss_cold code=127.0
     - 43.69
     - schematic
     - yes
   * - ss_cold code=64.0
     - 46.14
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 48.15
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 43.69
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 46.14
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
   * - ff_hot_caphigh code=0.0
     - 37.9
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 39.25
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 38.98
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 38.16
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 31.56
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 38.45
     - schematic
     - yes
   * - fs_cold code=0.0
     - 39.27
     - schematic
     - yes
   * - fs_cold code=127.0
     - 38.7
     - schematic
     - yes
   * - fs_cold code=64.0
     - 40.12
     - schematic
     - yes
   * - fs_hot code=0.0
     - 38.17
     - schematic
     - yes
   * - fs_hot code=127.0
     - 26.92
     - schematic
     - yes
   * - fs_hot code=64.0
     - 34.9
     - schematic
     - yes
   * - sf_cold code=0.0
     - 38.3
     - schematic
     - yes
   * - sf_cold code=127.0
     - 39.25
     - schematic
     - yes
   * - sf_cold code=64.0
     - 39.61
     - schematic
     - yes
   * - sf_hot code=0.0
     - 37.69
     - schematic
     - yes
   * - sf_hot code=127.0
     - 32.04
     - schematic
     - yes
   * - sf_hot code=64.0
     - 38.32
     - schematic
     - yes
   * - ss_cold code=0.0
     - 38.64
     - schematic
     - yes
   * - ss_cold code=127.0
     - 38.77
     - schematic
     - yes
   * - ss_cold code=64.0
     - 39.62
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 39.06
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 39.24
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 39.96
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
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.8
     - 35.17
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 95.63
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 19.52
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 21.39
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 27.12
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 42.84
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 35.17
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 95.56
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 19.52
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 21.37
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 27.19
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 42.85
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 32.51
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 70.16
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 19.51
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 19.69
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 26.04
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 40.06
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 32.51
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 70.16
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 19.51
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 19.69
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 26.04
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 40.06
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 36.69
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 135.6
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 21.51
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 27.84
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 10.96
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 31.8
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 36.69
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 135.6
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 21.51
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 27.84
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 10.96
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 31.8
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 33.2
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 89.52
     - schematic
     - no
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 18.52
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 26.25
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 11.6
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 29.57
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 33.21
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 89.47
     - schematic
     - no
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 18.53
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 26.38
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 11.6
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 29.58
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
   * - ff_hot_caphigh cload=100p code=0.0
     - 82.99
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 76.68
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 79.12
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 90.19
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 88.93
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 89.42
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 86.91
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 83.74
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 84.99
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 80.61
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 71.16
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 75.26
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 88.92
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 86.68
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 87.69
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 84.65
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 79.16
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 81.66
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 70.2
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 62.71
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 66.2
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 88.92
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 87.32
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 88.09
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 82.8
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 78.71
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 80.7
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.37
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 77.81
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 80.99
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 89.06
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 87.52
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 88.28
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 85.93
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 82
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 83.94
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 75.41
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 62.5
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 70.97
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 90.11
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 87.86
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 89.37
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 85.6
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 79.5
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 83.64
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 78.25
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 63.61
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 72.32
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.38
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 87.63
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 89.35
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 86.45
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 79.12
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 83.75
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 76.66
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 66.73
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 73.05
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 90.44
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 88.79
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 89.85
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 86.31
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 81.89
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 84.76
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 70.31
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 58.42
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 65.69
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 89.1
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 86.76
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 88.24
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 83.06
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 76.69
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 80.75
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
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.62
     - 32.31
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 93.22
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 19.14
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 32.92
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 10.51
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 16
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 32.31
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 93.29
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 19.24
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 32.92
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 10.51
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 15.89
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 28.97
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 67.03
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 20.2
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 34.49
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 10.18
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 13.94
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 28.97
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 67.03
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 20.2
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 34.49
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 10.18
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 13.94
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 27.69
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 132.6
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 35.03
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 47.27
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 34.51
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 38.6
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 27.69
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 132.6
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 35.03
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 47.27
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 34.51
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 38.6
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 23.42
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 84.78
     - schematic
     - no
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 34.1
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 47.72
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 32.62
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 39.2
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 23.42
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 84.69
     - schematic
     - no
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 34.08
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 47.68
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 32.61
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 39.19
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
     - 52.5
     - 53.7
     - 51.6
     - 52.3
     - 54.3
     - 51.6
     - ff_hot_low
   * - ptat_xp4
     - 44.0
     - 47.6
     - 38.5
     - 46.5
     - 33.4
     - 33.4
     - fs_hot
   * - ptat_xc3
     - 647.3
     - 650.8
     - 639.9
     - 703.6
     - 580.4
     - 580.4
     - fs_hot
   * - ptat_xc4
     - 151.5
     - 238.8
     - 64.3
     - 300.0
     - -2.9
     - -2.9
     - fs_hot
   * - ptat_xpb
     - 724.8
     - 725.3
     - 721.6
     - 779.1
     - 664.0
     - 664.0
     - fs_hot
   * - ptat_xpc
     - 309.5
     - 396.7
     - 223.0
     - 456.7
     - 158.6
     - 158.6
     - fs_hot
   * - ptat_xn4k
     - 419.6
     - 343.6
     - 490.3
     - 310.8
     - 523.2
     - 310.8
     - sf_hot
   * - ptat_xnbd
     - 461.1
     - 477.3
     - 445.1
     - 430.9
     - 491.6
     - 430.9
     - sf_hot
   * - ptat_xnbc
     - 771.7
     - 703.5
     - 835.3
     - 657.6
     - 879.4
     - 657.6
     - sf_hot
   * - core_xp5
     - 44.6
     - 45.5
     - 43.9
     - 45.4
     - 43.5
     - 43.5
     - fs_hot
   * - core_xc5
     - 170.4
     - 159.6
     - 174.8
     - 243.4
     - 83.4
     - 83.4
     - fs_hot
   * - buffer_xpb
     - 28.5
     - 32.3
     - 25.1
     - 32.0
     - 26.6
     - 25.1
     - ff_hot_low
   * - buffer_xcb
     - 588.2
     - 590.4
     - 582.0
     - 648.0
     - 517.8
     - 517.8
     - fs_hot
   * - buffer_xpv
     - -65.9
     - -75.2
     - -60.6
     - -23.4
     - -119.2
     - -119.2
     - fs_hot
   * - buffer_xcv
     - -150.6
     - -161.4
     - -144.5
     - -87.3
     - -223.9
     - -223.9
     - fs_hot
   * - buffer_xp3a
     - 277.6
     - 363.3
     - 192.4
     - 421.6
     - 129.3
     - 129.3
     - fs_hot
   * - buffer_xp3b
     - 277.6
     - 363.3
     - 192.4
     - 421.6
     - 129.3
     - 129.3
     - fs_hot
   * - buffer_xp4a
     - 278.4
     - 365.3
     - 191.6
     - 423.0
     - 128.0
     - 128.0
     - fs_hot
   * - buffer_xp4b
     - 278.4
     - 365.3
     - 191.6
     - 423.0
     - 128.0
     - 128.0
     - fs_hot
   * - buffer_xnv
     - 488.2
     - 511.9
     - 464.7
     - 455.3
     - 520.5
     - 455.3
     - sf_hot
   * - buffer_xmc1
     - 192.4
     - 112.5
     - 267.6
     - 78.1
     - 307.6
     - 78.1
     - sf_hot
   * - buffer_xmc2
     - 191.5
     - 110.5
     - 268.4
     - 76.7
     - 308.9
     - 76.7
     - sf_hot
   * - buffer_xnb
     - 459.7
     - 475.9
     - 443.7
     - 429.4
     - 490.3
     - 429.4
     - sf_hot
   * - buffer_xnr1
     - 406.9
     - 415.2
     - 400.0
     - 398.1
     - 417.3
     - 398.1
     - sf_hot
   * - buffer_xnr2
     - 406.9
     - 415.2
     - 400.0
     - 398.1
     - 417.3
     - 398.1
     - sf_hot
   * - buffer_xnt1
     - 405.0
     - 414.6
     - 397.3
     - 393.9
     - 419.0
     - 393.9
     - sf_hot
   * - buffer_xnt2
     - 405.0
     - 414.6
     - 397.3
     - 393.9
     - 419.0
     - 393.9
     - sf_hot
   * - buffer_xns1a
     - 642.3
     - 653.3
     - 631.9
     - 635.7
     - 644.1
     - 631.9
     - ff_hot_low
   * - buffer_xns1b
     - 642.3
     - 653.3
     - 631.9
     - 635.7
     - 644.1
     - 631.9
     - ff_hot_low
   * - buffer_xns1c
     - 642.3
     - 653.3
     - 631.9
     - 635.7
     - 644.1
     - 631.9
     - ff_hot_low
   * - buffer_xns1d
     - 642.3
     - 653.3
     - 631.9
     - 635.7
     - 644.1
     - 631.9
     - ff_hot_low
   * - buffer_xns1e
     - 642.3
     - 653.3
     - 631.9
     - 635.7
     - 644.1
     - 631.9
     - ff_hot_low
   * - buffer_xns2a
     - 642.3
     - 653.2
     - 632.0
     - 635.6
     - 644.1
     - 632.0
     - ff_hot_low
   * - buffer_xns2b
     - 642.3
     - 653.2
     - 632.0
     - 635.6
     - 644.1
     - 632.0
     - ff_hot_low
   * - buffer_xns2c
     - 642.3
     - 653.2
     - 632.0
     - 635.6
     - 644.1
     - 632.0
     - ff_hot_low
   * - buffer_xns2d
     - 642.3
     - 653.2
     - 632.0
     - 635.6
     - 644.1
     - 632.0
     - ff_hot_low
   * - buffer_xns2e
     - 642.3
     - 653.2
     - 632.0
     - 635.6
     - 644.1
     - 632.0
     - ff_hot_low
   * - buffer_xn7a
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7b
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7c
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7d
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7e
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7f
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7g
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7h
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot
   * - buffer_xn7i
     - 877.6
     - 907.2
     - 850.5
     - 833.9
     - 925.4
     - 833.9
     - sf_hot

The smallest margin of all is -223.9 mV, at fs_hot.
