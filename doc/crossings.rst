Crossings
=========

These figures come from ``make crossings``, which runs the shortest bench of each block
once at the crossings of the specification's ranges, outside CI. The corners are defined in
``benches/crossings.toml``: ss_cold, ff_hot_low, ss_cold_caplow, ff_hot_caphigh, sf_cold, fs_cold, sf_hot, fs_hot, ss_hot, ff_cold.
The netlist column is the sign-off's own label. In all 240 runs the whole macro,
ulutrimref, is the extraction of its drawn layout, as the cells file of every run folder shows.
The startup rows set their own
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
     - configured
     - yes
   * - ff_cold code=127.0
     - 52.13
     - configured
     - yes
   * - ff_cold code=64.0
     - 53.64
     - configured
     - yes
   * - ff_hot_caphigh code=0.0
     - 54.21
     - configured
     - yes
   * - ff_hot_caphigh code=127.0
     - 55.19
     - configured
     - yes
   * - ff_hot_caphigh code=64.0
     - 55.41
     - configured
     - yes
   * - ff_hot_low code=0.0
     - 58.42
     - configured
     - yes
   * - ff_hot_low code=127.0
     - 50.66
     - configured
     - yes
   * - ff_hot_low code=64.0
     - 68.96
     - configured
     - yes
   * - fs_cold code=0.0
     - 61.69
     - configured
     - yes
   * - fs_cold code=127.0
     - 56.92
     - configured
     - yes
   * - fs_cold code=64.0
     - 57.5
     - configured
     - yes
   * - fs_hot code=0.0
     - 73.93
     - configured
     - yes
   * - fs_hot code=127.0
     - 34.21
     - configured
     - yes
   * - fs_hot code=64.0
     - 65.24
     - configured
     - yes
   * - sf_cold code=0.0
     - 57.32
     - configured
     - yes
   * - sf_cold code=127.0
     - 56.78
     - configured
     - yes
   * - sf_cold code=64.0
     - 56.7
     - configured
     - yes
   * - sf_hot code=0.0
     - 59.64
     - configured
     - yes
   * - sf_hot code=127.0
     - 59.99
     - configured
     - yes
   * - sf_hot code=64.0
     - 68.84
     - configured
     - yes
   * - ss_cold code=0.0
     - 69.82
     - configured
     - yes
   * - ss_cold code=127.0
     - 60.52
     - configured
     - yes
   * - ss_cold code=64.0
     - 63.83
     - configured
     - yes
   * - ss_cold_caplow code=0.0
     - 69.82
     - configured
     - yes
   * - ss_cold_caplow code=127.0
     - 60.52
     - configured
     - yes
   * - ss_cold_caplow code=64.0
     - 63.83
     - configured
     - yes
   * - ss_hot code=0.0
     - 58.86
     - configured
     - yes
   * - ss_hot code=127.0
     - 49.61
     - configured
     - yes
   * - ss_hot code=64.0
     - 54.98
     - configured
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
     - 42.86
     - configured
     - yes
   * - ff_cold code=127.0
     - 41.07
     - configured
     - yes
   * - ff_cold code=64.0
     - 41.24
     - configured
     - yes
   * - ff_hot_caphigh code=0.0
     - 39.89
     - configured
     - yes
   * - ff_hot_caphigh code=127.0
     - 39.29
     - configured
     - yes
   * - ff_hot_caphigh code=64.0
     - 39.15
     - configured
     - yes
   * - ff_hot_low code=0.0
     - 40.4
     - configured
     - yes
   * - ff_hot_low code=127.0
     - 38.49
     - configured
     - yes
   * - ff_hot_low code=64.0
     - 39.13
     - configured
     - yes
   * - fs_cold code=0.0
     - 41.83
     - configured
     - yes
   * - fs_cold code=127.0
     - 39.88
     - configured
     - yes
   * - fs_cold code=64.0
     - 40.31
     - configured
     - yes
   * - fs_hot code=0.0
     - 39.56
     - configured
     - yes
   * - fs_hot code=127.0
     - 35.64
     - configured
     - yes
   * - fs_hot code=64.0
     - 38.02
     - configured
     - yes
   * - sf_cold code=0.0
     - 40.65
     - configured
     - yes
   * - sf_cold code=127.0
     - 39.58
     - configured
     - yes
   * - sf_cold code=64.0
     - 39.67
     - configured
     - yes
   * - sf_hot code=0.0
     - 39.03
     - configured
     - yes
   * - sf_hot code=127.0
     - 38.09
     - configured
     - yes
   * - sf_hot code=64.0
     - 38.42
     - configured
     - yes
   * - ss_cold code=0.0
     - 40.42
     - configured
     - yes
   * - ss_cold code=127.0
     - 39
     - configured
     - yes
   * - ss_cold code=64.0
     - 39.28
     - configured
     - yes
   * - ss_cold_caplow code=0.0
     - 41.42
     - configured
     - yes
   * - ss_cold_caplow code=127.0
     - 39.56
     - configured
     - yes
   * - ss_cold_caplow code=64.0
     - 39.94
     - configured
     - yes
   * - ss_hot code=0.0
     - 38.82
     - configured
     - yes
   * - ss_hot code=127.0
     - 36.5
     - configured
     - yes
   * - ss_hot code=64.0
     - 37.66
     - configured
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
     - 17.55
     - configured
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.8
     - 35.72
     - configured
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.8
     - 12.73
     - configured
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.8
     - 22.36
     - configured
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.8
     - 11.96
     - configured
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.8
     - 21.76
     - configured
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.8
     - 17.85
     - configured
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 36.88
     - configured
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 12.73
     - configured
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 22.51
     - configured
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 12.04
     - configured
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 19.55
     - configured
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 17.55
     - configured
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 35.72
     - configured
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 12.73
     - configured
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 22.36
     - configured
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 11.96
     - configured
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 21.76
     - configured
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 12.32
     - configured
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 25.58
     - configured
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 13.32
     - configured
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 23.07
     - configured
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 10.5
     - configured
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 21.97
     - configured
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 12.32
     - configured
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 25.58
     - configured
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 13.32
     - configured
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 23.07
     - configured
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 10.5
     - configured
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 21.97
     - configured
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 25.38
     - configured
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 37.11
     - configured
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 21.45
     - configured
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 24.05
     - configured
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 20.38
     - configured
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 24.51
     - configured
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 25.38
     - configured
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 37.11
     - configured
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 21.45
     - configured
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 24.05
     - configured
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 20.38
     - configured
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 24.51
     - configured
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 19.88
     - configured
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 25.9
     - configured
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 21.33
     - configured
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 23.82
     - configured
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 20.47
     - configured
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 23.45
     - configured
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 19.68
     - configured
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 25.43
     - configured
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 21.26
     - configured
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 23.77
     - configured
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 20.28
     - configured
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 23.45
     - configured
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.8
     - 19.88
     - configured
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.8
     - 25.9
     - configured
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.8
     - 21.33
     - configured
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.8
     - 23.82
     - configured
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.8
     - 20.47
     - configured
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.8
     - 23.45
     - configured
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
     - configured
     - yes
   * - ff_cold cload=100p code=127.0
     - 61.48
     - configured
     - yes
   * - ff_cold cload=100p code=64.0
     - 64.91
     - configured
     - yes
   * - ff_cold cload=10p code=0.0
     - 88.23
     - configured
     - yes
   * - ff_cold cload=10p code=127.0
     - 86.27
     - configured
     - yes
   * - ff_cold cload=10p code=64.0
     - 87.16
     - configured
     - yes
   * - ff_cold cload=33p code=0.0
     - 82.01
     - configured
     - yes
   * - ff_cold cload=33p code=127.0
     - 77.43
     - configured
     - yes
   * - ff_cold cload=33p code=64.0
     - 79.52
     - configured
     - yes
   * - ff_hot_caphigh cload=100p code=0.0
     - 83.15
     - configured
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 77.43
     - configured
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 79.77
     - configured
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 89.96
     - configured
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 88.54
     - configured
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 89.14
     - configured
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 86.76
     - configured
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 83.73
     - configured
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 85.01
     - configured
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 80.81
     - configured
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 73
     - configured
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 76.19
     - configured
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 88.65
     - configured
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 86.51
     - configured
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 87.43
     - configured
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 84.47
     - configured
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 79.85
     - configured
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 81.81
     - configured
     - yes
   * - fs_cold cload=100p code=0.0
     - 69.62
     - configured
     - yes
   * - fs_cold cload=100p code=127.0
     - 63.6
     - configured
     - yes
   * - fs_cold cload=100p code=64.0
     - 66.29
     - configured
     - yes
   * - fs_cold cload=10p code=0.0
     - 88.19
     - configured
     - yes
   * - fs_cold cload=10p code=127.0
     - 86.64
     - configured
     - yes
   * - fs_cold cload=10p code=64.0
     - 87.36
     - configured
     - yes
   * - fs_cold cload=33p code=0.0
     - 82.06
     - configured
     - yes
   * - fs_cold cload=33p code=127.0
     - 78.57
     - configured
     - yes
   * - fs_cold cload=33p code=64.0
     - 80.19
     - configured
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.5
     - configured
     - yes
   * - fs_hot cload=100p code=127.0
     - 79.7
     - configured
     - yes
   * - fs_hot cload=100p code=64.0
     - 81.84
     - configured
     - yes
   * - fs_hot cload=10p code=0.0
     - 88.72
     - configured
     - yes
   * - fs_hot cload=10p code=127.0
     - 87.33
     - configured
     - yes
   * - fs_hot cload=10p code=64.0
     - 87.95
     - configured
     - yes
   * - fs_hot cload=33p code=0.0
     - 85.73
     - configured
     - yes
   * - fs_hot cload=33p code=127.0
     - 82.72
     - configured
     - yes
   * - fs_hot cload=33p code=64.0
     - 84.06
     - configured
     - yes
   * - sf_cold cload=100p code=0.0
     - 75.77
     - configured
     - yes
   * - sf_cold cload=100p code=127.0
     - 68.9
     - configured
     - yes
   * - sf_cold cload=100p code=64.0
     - 72.18
     - configured
     - yes
   * - sf_cold cload=10p code=0.0
     - 89.7
     - configured
     - yes
   * - sf_cold cload=10p code=127.0
     - 88.28
     - configured
     - yes
   * - sf_cold cload=10p code=64.0
     - 88.97
     - configured
     - yes
   * - sf_cold cload=33p code=0.0
     - 85.41
     - configured
     - yes
   * - sf_cold cload=33p code=127.0
     - 82.08
     - configured
     - yes
   * - sf_cold cload=33p code=64.0
     - 83.73
     - configured
     - yes
   * - sf_hot cload=100p code=0.0
     - 77.24
     - configured
     - yes
   * - sf_hot cload=100p code=127.0
     - 69.2
     - configured
     - yes
   * - sf_hot cload=100p code=64.0
     - 72.62
     - configured
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.05
     - configured
     - yes
   * - sf_hot cload=10p code=127.0
     - 88.24
     - configured
     - yes
   * - sf_hot cload=10p code=64.0
     - 89.04
     - configured
     - yes
   * - sf_hot cload=33p code=0.0
     - 85.88
     - configured
     - yes
   * - sf_hot cload=33p code=127.0
     - 81.8
     - configured
     - yes
   * - sf_hot cload=33p code=64.0
     - 83.63
     - configured
     - yes
   * - ss_cold cload=100p code=0.0
     - 76.17
     - configured
     - yes
   * - ss_cold cload=100p code=127.0
     - 70.93
     - configured
     - yes
   * - ss_cold cload=100p code=64.0
     - 73.48
     - configured
     - yes
   * - ss_cold cload=10p code=0.0
     - 89.79
     - configured
     - yes
   * - ss_cold cload=10p code=127.0
     - 88.69
     - configured
     - yes
   * - ss_cold cload=10p code=64.0
     - 89.23
     - configured
     - yes
   * - ss_cold cload=33p code=0.0
     - 85.68
     - configured
     - yes
   * - ss_cold cload=33p code=127.0
     - 83.16
     - configured
     - yes
   * - ss_cold cload=33p code=64.0
     - 84.41
     - configured
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 69.87
     - configured
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 63.52
     - configured
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 66.51
     - configured
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 88.4
     - configured
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 86.88
     - configured
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 87.62
     - configured
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 82.36
     - configured
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 78.81
     - configured
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 80.56
     - configured
     - yes
   * - ss_hot cload=100p code=0.0
     - 78.05
     - configured
     - yes
   * - ss_hot cload=100p code=127.0
     - 72.22
     - configured
     - yes
   * - ss_hot cload=100p code=64.0
     - 74.86
     - configured
     - yes
   * - ss_hot cload=10p code=0.0
     - 90.14
     - configured
     - yes
   * - ss_hot cload=10p code=127.0
     - 88.79
     - configured
     - yes
   * - ss_hot cload=10p code=64.0
     - 89.42
     - configured
     - yes
   * - ss_hot cload=33p code=0.0
     - 86.2
     - configured
     - yes
   * - ss_hot cload=33p code=127.0
     - 83.24
     - configured
     - yes
   * - ss_hot cload=33p code=64.0
     - 84.63
     - configured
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
     - 15.83
     - configured
     - yes
   * - ff_cold code=0.0 temp=125 vdd=1.62
     - 32.45
     - configured
     - yes
   * - ff_cold code=127.0 temp=-40 vdd=1.62
     - 16.09
     - configured
     - yes
   * - ff_cold code=127.0 temp=125 vdd=1.62
     - 25.66
     - configured
     - yes
   * - ff_cold code=64.0 temp=-40 vdd=1.62
     - 12.41
     - configured
     - yes
   * - ff_cold code=64.0 temp=125 vdd=1.62
     - 26.05
     - configured
     - yes
   * - ff_hot_caphigh code=0.0 temp=-40 vdd=1.62
     - 16.13
     - configured
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 33.76
     - configured
     - yes
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 16.13
     - configured
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 25.57
     - configured
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 12.42
     - configured
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 26.22
     - configured
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 15.83
     - configured
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 32.45
     - configured
     - yes
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 16.09
     - configured
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 25.66
     - configured
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 12.41
     - configured
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 26.05
     - configured
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 10.74
     - configured
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 21.04
     - configured
     - yes
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 16.06
     - configured
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 26.77
     - configured
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 14.39
     - configured
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 26.69
     - configured
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 10.74
     - configured
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 21.04
     - configured
     - yes
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 16.06
     - configured
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 26.77
     - configured
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 14.39
     - configured
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 26.69
     - configured
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 24.68
     - configured
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 33.92
     - configured
     - yes
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 26.4
     - configured
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 27.02
     - configured
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 25.6
     - configured
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 28.17
     - configured
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 24.68
     - configured
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 33.92
     - configured
     - yes
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 26.4
     - configured
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 27.02
     - configured
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 25.6
     - configured
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 28.17
     - configured
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 25.11
     - configured
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 28.29
     - configured
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 26.35
     - configured
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 26.8
     - configured
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 25.68
     - configured
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 27.13
     - configured
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 25.14
     - configured
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 28.24
     - configured
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 26.35
     - configured
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 26.73
     - configured
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 25.68
     - configured
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 27.16
     - configured
     - yes
   * - ss_hot code=0.0 temp=-40 vdd=1.62
     - 25.11
     - configured
     - yes
   * - ss_hot code=0.0 temp=125 vdd=1.62
     - 28.29
     - configured
     - yes
   * - ss_hot code=127.0 temp=-40 vdd=1.62
     - 26.35
     - configured
     - yes
   * - ss_hot code=127.0 temp=125 vdd=1.62
     - 26.8
     - configured
     - yes
   * - ss_hot code=64.0 temp=-40 vdd=1.62
     - 25.68
     - configured
     - yes
   * - ss_hot code=64.0 temp=125 vdd=1.62
     - 27.13
     - configured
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
     - 753.0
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
     - 841.0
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
     - 586.2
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
     - 450.7
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2b
     - 367.1
     - 278.6
     - 450.7
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2c
     - 367.1
     - 278.6
     - 450.7
     - 265.6
     - 470.0
     - 265.6
     - sf_hot
   * - buffer_xmc2d
     - 367.1
     - 278.6
     - 450.7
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
     - 480.8
     - 499.9
     - 464.3
     - 460.6
     - 501.7
     - 460.6
     - sf_hot
   * - buffer_xnr2
     - 480.8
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
