Crossings
=========

These figures come from ``make crossings``, which runs the shortest bench of each block
once at the crossings of the specification's ranges, outside CI. The corners are defined in
``benches/crossings.toml``: ss_cold, ff_hot_low, ss_cold_caplow, ff_hot_caphigh, sf_cold, fs_cold, sf_hot, fs_hot.
The netlist column is the sign-off's own label. In these runs utr_refcore is the extraction
of the drawn layout and utr_startup and utr_buffer are schematics, as the cells file of every
run folder shows. The startup rows set their own supply and temperature, so the names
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
     - 49.27
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 48.29
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 50.07
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 47.73
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 42.48
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 48.41
     - schematic
     - yes
   * - fs_cold code=0.0
     - 51.33
     - schematic
     - yes
   * - fs_cold code=127.0
     - 46.01
     - schematic
     - yes
   * - fs_cold code=64.0
     - 49.16
     - schematic
     - yes
   * - fs_hot code=0.0
     - 48.9
     - schematic
     - yes
   * - fs_hot code=127.0
     - 36.91
     - schematic
     - yes
   * - fs_hot code=64.0
     - 47.69
     - schematic
     - yes
   * - sf_cold code=0.0
     - 47.38
     - schematic
     - yes
   * - sf_cold code=127.0
     - 43.56
     - schematic
     - yes
   * - sf_cold code=64.0
     - 45.44
     - schematic
     - yes
   * - sf_hot code=0.0
     - 44.78
     - schematic
     - yes
   * - sf_hot code=127.0
     - 43.65
     - schematic
     - yes
   * - sf_hot code=64.0
     - 47.25
     - schematic
     - yes
   * - ss_cold code=0.0
     - 48.26
     - schematic
     - yes
   * - ss_cold code=127.0
     - 44.17
     - schematic
     - yes
   * - ss_cold code=64.0
     - 46.34
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 48.26
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 44.17
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 46.34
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
     - 37.73
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 39.56
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 39.17
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 38.05
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 32.18
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 38.76
     - schematic
     - yes
   * - fs_cold code=0.0
     - 39.52
     - schematic
     - yes
   * - fs_cold code=127.0
     - 39.33
     - schematic
     - yes
   * - fs_cold code=64.0
     - 40.5
     - schematic
     - yes
   * - fs_hot code=0.0
     - 38.14
     - schematic
     - yes
   * - fs_hot code=127.0
     - 27.31
     - schematic
     - yes
   * - fs_hot code=64.0
     - 35.42
     - schematic
     - yes
   * - sf_cold code=0.0
     - 38.52
     - schematic
     - yes
   * - sf_cold code=127.0
     - 39.87
     - schematic
     - yes
   * - sf_cold code=64.0
     - 40.02
     - schematic
     - yes
   * - sf_hot code=0.0
     - 37.37
     - schematic
     - yes
   * - sf_hot code=127.0
     - 32.89
     - schematic
     - yes
   * - sf_hot code=64.0
     - 38.57
     - schematic
     - yes
   * - ss_cold code=0.0
     - 38.86
     - schematic
     - yes
   * - ss_cold code=127.0
     - 39.43
     - schematic
     - yes
   * - ss_cold code=64.0
     - 40.02
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 39.33
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 39.88
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 40.39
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
     - 35.22
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 95.67
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 20.66
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 24.98
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 27.6
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 43.82
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 35.23
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 95.57
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 20.65
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 25
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 27.6
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 43.9
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 32.48
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 70.24
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 20.7
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 23.58
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 26.65
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 41.07
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 32.48
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 70.24
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 20.7
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 23.58
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 26.65
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 41.07
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 36.51
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 135.4
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 21.24
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 25.82
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 10.79
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 33.2
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 36.51
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 135.4
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 21.24
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 25.82
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 10.79
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 33.2
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 33.05
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 89.43
     - schematic
     - no
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 17.95
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 24.02
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 11.44
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 30.84
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 33.02
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 89.45
     - schematic
     - no
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 17.99
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 23.97
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 11.44
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 30.83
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
     - 84.31
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 78.84
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 80.97
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 90.85
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 89.78
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 90.2
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 87.9
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 85.19
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 86.27
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 82.3
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 74.53
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 77.65
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 89.78
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 88
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 88.73
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 85.99
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 81.63
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 83.44
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 73.65
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 66.82
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 69.92
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 89.88
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 88.5
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 89.15
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 84.66
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 81.17
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 82.81
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 85.27
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 80.31
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 82.45
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 89.76
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 88.69
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 89.15
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 86.84
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 84.01
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 85.23
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 78.61
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 67.58
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 74.68
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 90.95
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 89.12
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 90.31
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 87.2
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 82.28
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 85.51
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 80.82
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 68.36
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 75.59
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 91.15
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 88.94
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 90.26
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 87.82
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 81.96
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 85.5
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 79.54
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 71.17
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 76.38
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 91.2
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 89.84
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 90.68
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 87.73
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 84.14
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 86.39
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 74.17
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 63.61
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 69.97
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 90.11
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 88.18
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 89.36
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 85.07
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 79.88
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 83.09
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
     - 32.42
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 93.39
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 16.93
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 30.3
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 11.03
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 20.69
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 32.43
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 93.34
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 16.93
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 30.31
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 11.03
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 20.77
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 29.1
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 67.16
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 18.13
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 32.26
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 10.3
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 14.98
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 29.1
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 67.16
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 18.13
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 32.26
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 10.3
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 14.98
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 27.32
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 132.6
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 34.67
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 46.45
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 34.24
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 36.62
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 27.32
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 132.6
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 34.67
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 46.45
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 34.24
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 36.62
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 23.11
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 84.74
     - schematic
     - no
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 33.78
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 46.96
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 32.26
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 37.59
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 23.13
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 84.72
     - schematic
     - no
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 33.73
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 46.92
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 32.3
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 37.53
     - schematic
     - yes
