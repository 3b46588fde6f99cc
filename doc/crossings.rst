Crossings
=========

These figures come from ``make crossings``, which runs the shortest bench of each block
once at the crossings of the specification's ranges, outside CI. The corners are defined in
``benches/crossings.toml``: ss_cold, ff_hot_low, ss_cold_caplow, ff_hot_caphigh, sf_cold, fs_cold, sf_hot, fs_hot.
The netlist column is the sign-off's own label. In these runs utr_refcore is the extraction
of the drawn layout and utr_startup and utr_buffer are schematics, as the cells file of every
run folder shows. The startup rows set their own supply and temperature, so the names
ending in _cold and _hot give the same startup figures at each of -40 and 125 C.

216 values were read, and 22 miss the limit of their row.

psrr_dc (at least 30 dB)
------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Value
     - Netlist
     - Met
   * - ff_hot_caphigh code=0.0
     - 50.43
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 47.71
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 49.79
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 49.09
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 38.98
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 47.63
     - schematic
     - yes
   * - fs_cold code=0.0
     - 50.77
     - schematic
     - yes
   * - fs_cold code=127.0
     - 44.26
     - schematic
     - yes
   * - fs_cold code=64.0
     - 48.34
     - schematic
     - yes
   * - fs_hot code=0.0
     - 49.55
     - schematic
     - yes
   * - fs_hot code=127.0
     - 30.97
     - schematic
     - yes
   * - fs_hot code=64.0
     - 45.86
     - schematic
     - yes
   * - sf_cold code=0.0
     - 46.83
     - schematic
     - yes
   * - sf_cold code=127.0
     - 42.8
     - schematic
     - yes
   * - sf_cold code=64.0
     - 44.89
     - schematic
     - yes
   * - sf_hot code=0.0
     - 47.32
     - schematic
     - yes
   * - sf_hot code=127.0
     - 41.41
     - schematic
     - yes
   * - sf_hot code=64.0
     - 46.77
     - schematic
     - yes
   * - ss_cold code=0.0
     - 47.72
     - schematic
     - yes
   * - ss_cold code=127.0
     - 43.06
     - schematic
     - yes
   * - ss_cold code=64.0
     - 45.69
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 47.72
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 43.06
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 45.69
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
     - 38.17
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0
     - 39.59
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0
     - 39.47
     - schematic
     - yes
   * - ff_hot_low code=0.0
     - 38.41
     - schematic
     - yes
   * - ff_hot_low code=127.0
     - 30.31
     - schematic
     - yes
   * - ff_hot_low code=64.0
     - 38.04
     - schematic
     - yes
   * - fs_cold code=0.0
     - 39.91
     - schematic
     - yes
   * - fs_cold code=127.0
     - 37.85
     - schematic
     - yes
   * - fs_cold code=64.0
     - 40.68
     - schematic
     - yes
   * - fs_hot code=0.0
     - 38.29
     - schematic
     - yes
   * - fs_hot code=127.0
     - 26.58
     - schematic
     - yes
   * - fs_hot code=64.0
     - 32.14
     - schematic
     - yes
   * - sf_cold code=0.0
     - 39.05
     - schematic
     - yes
   * - sf_cold code=127.0
     - 39.15
     - schematic
     - yes
   * - sf_cold code=64.0
     - 40.41
     - schematic
     - yes
   * - sf_hot code=0.0
     - 37.86
     - schematic
     - yes
   * - sf_hot code=127.0
     - 29.49
     - schematic
     - yes
   * - sf_hot code=64.0
     - 38.32
     - schematic
     - yes
   * - ss_cold code=0.0
     - 39.33
     - schematic
     - yes
   * - ss_cold code=127.0
     - 37.98
     - schematic
     - yes
   * - ss_cold code=64.0
     - 40.29
     - schematic
     - yes
   * - ss_cold_caplow code=0.0
     - 39.76
     - schematic
     - yes
   * - ss_cold_caplow code=127.0
     - 38.8
     - schematic
     - yes
   * - ss_cold_caplow code=64.0
     - 40.68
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
     - 32.82
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.8
     - 67.95
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.8
     - 9.925
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.8
     - 10.78
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.8
     - 21.18
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.8
     - 32.08
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.8
     - 32.82
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.8
     - 67.92
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.8
     - 9.909
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.8
     - 10.77
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.8
     - 21.18
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.8
     - 32.12
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.8
     - 30.51
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.8
     - 57.24
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.8
     - 10.05
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.8
     - 11.08
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.8
     - 19.45
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.8
     - 27.35
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.8
     - 30.51
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.8
     - 57.24
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.8
     - 10.05
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.8
     - 11.08
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.8
     - 19.45
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.8
     - 27.35
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.8
     - 28.59
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.8
     - 75.55
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.8
     - 30.42
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.8
     - 41.2
     - schematic
     - yes
   * - sf_cold code=64.0 temp=-40 vdd=1.8
     - 26.58
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.8
     - 23.1
     - schematic
     - yes
   * - sf_hot code=0.0 temp=-40 vdd=1.8
     - 28.59
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.8
     - 75.55
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.8
     - 30.42
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.8
     - 41.2
     - schematic
     - yes
   * - sf_hot code=64.0 temp=-40 vdd=1.8
     - 26.58
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.8
     - 23.1
     - schematic
     - yes
   * - ss_cold code=0.0 temp=-40 vdd=1.8
     - 25.4
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.8
     - 62.33
     - schematic
     - no
   * - ss_cold code=127.0 temp=-40 vdd=1.8
     - 29.37
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.8
     - 41.73
     - schematic
     - yes
   * - ss_cold code=64.0 temp=-40 vdd=1.8
     - 24.81
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.8
     - 25.76
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.8
     - 25.4
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.8
     - 62.26
     - schematic
     - no
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.8
     - 29.42
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.8
     - 41.65
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.8
     - 24.83
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.8
     - 25.48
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
     - 83.16
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=127.0
     - 78.3
     - schematic
     - yes
   * - ff_hot_caphigh cload=100p code=64.0
     - 80.32
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=0.0
     - 90.63
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=127.0
     - 89.68
     - schematic
     - yes
   * - ff_hot_caphigh cload=10p code=64.0
     - 90.07
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=0.0
     - 87.35
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=127.0
     - 84.92
     - schematic
     - yes
   * - ff_hot_caphigh cload=33p code=64.0
     - 85.94
     - schematic
     - yes
   * - ff_hot_low cload=100p code=0.0
     - 80.7
     - schematic
     - yes
   * - ff_hot_low cload=100p code=127.0
     - 73.64
     - schematic
     - yes
   * - ff_hot_low cload=100p code=64.0
     - 76.73
     - schematic
     - yes
   * - ff_hot_low cload=10p code=0.0
     - 89.43
     - schematic
     - yes
   * - ff_hot_low cload=10p code=127.0
     - 87.78
     - schematic
     - yes
   * - ff_hot_low cload=10p code=64.0
     - 88.52
     - schematic
     - yes
   * - ff_hot_low cload=33p code=0.0
     - 85.14
     - schematic
     - yes
   * - ff_hot_low cload=33p code=127.0
     - 81.09
     - schematic
     - yes
   * - ff_hot_low cload=33p code=64.0
     - 82.91
     - schematic
     - yes
   * - fs_cold cload=100p code=0.0
     - 72.27
     - schematic
     - yes
   * - fs_cold cload=100p code=127.0
     - 65.79
     - schematic
     - yes
   * - fs_cold cload=100p code=64.0
     - 68.78
     - schematic
     - yes
   * - fs_cold cload=10p code=0.0
     - 89.62
     - schematic
     - yes
   * - fs_cold cload=10p code=127.0
     - 88.28
     - schematic
     - yes
   * - fs_cold cload=10p code=64.0
     - 88.91
     - schematic
     - yes
   * - fs_cold cload=33p code=0.0
     - 83.99
     - schematic
     - yes
   * - fs_cold cload=33p code=127.0
     - 80.59
     - schematic
     - yes
   * - fs_cold cload=33p code=64.0
     - 82.22
     - schematic
     - yes
   * - fs_hot cload=100p code=0.0
     - 84.32
     - schematic
     - yes
   * - fs_hot cload=100p code=127.0
     - 79.66
     - schematic
     - yes
   * - fs_hot cload=100p code=64.0
     - 81.78
     - schematic
     - yes
   * - fs_hot cload=10p code=0.0
     - 89.56
     - schematic
     - yes
   * - fs_hot cload=10p code=127.0
     - 88.54
     - schematic
     - yes
   * - fs_hot cload=10p code=64.0
     - 89
     - schematic
     - yes
   * - fs_hot cload=33p code=0.0
     - 86.3
     - schematic
     - yes
   * - fs_hot cload=33p code=127.0
     - 83.63
     - schematic
     - yes
   * - fs_hot cload=33p code=64.0
     - 84.85
     - schematic
     - yes
   * - sf_cold cload=100p code=0.0
     - 77.34
     - schematic
     - yes
   * - sf_cold cload=100p code=127.0
     - 58.98
     - schematic
     - yes
   * - sf_cold cload=100p code=64.0
     - 73.18
     - schematic
     - yes
   * - sf_cold cload=10p code=0.0
     - 90.74
     - schematic
     - yes
   * - sf_cold cload=10p code=127.0
     - 87.29
     - schematic
     - yes
   * - sf_cold cload=10p code=64.0
     - 90.06
     - schematic
     - yes
   * - sf_cold cload=33p code=0.0
     - 86.66
     - schematic
     - yes
   * - sf_cold cload=33p code=127.0
     - 77.44
     - schematic
     - yes
   * - sf_cold cload=33p code=64.0
     - 84.84
     - schematic
     - yes
   * - sf_hot cload=100p code=0.0
     - 78.92
     - schematic
     - yes
   * - sf_hot cload=100p code=127.0
     - 60.37
     - schematic
     - yes
   * - sf_hot cload=100p code=64.0
     - 74.31
     - schematic
     - yes
   * - sf_hot cload=10p code=0.0
     - 90.83
     - schematic
     - yes
   * - sf_hot cload=10p code=127.0
     - 86.97
     - schematic
     - yes
   * - sf_hot cload=10p code=64.0
     - 90.04
     - schematic
     - yes
   * - sf_hot cload=33p code=0.0
     - 86.99
     - schematic
     - yes
   * - sf_hot cload=33p code=127.0
     - 77.05
     - schematic
     - yes
   * - sf_hot cload=33p code=64.0
     - 84.9
     - schematic
     - yes
   * - ss_cold cload=100p code=0.0
     - 78.38
     - schematic
     - yes
   * - ss_cold cload=100p code=127.0
     - 64.73
     - schematic
     - yes
   * - ss_cold cload=100p code=64.0
     - 75
     - schematic
     - yes
   * - ss_cold cload=10p code=0.0
     - 91.01
     - schematic
     - yes
   * - ss_cold cload=10p code=127.0
     - 88.66
     - schematic
     - yes
   * - ss_cold cload=10p code=64.0
     - 90.46
     - schematic
     - yes
   * - ss_cold cload=33p code=0.0
     - 87.24
     - schematic
     - yes
   * - ss_cold cload=33p code=127.0
     - 81.01
     - schematic
     - yes
   * - ss_cold cload=33p code=64.0
     - 85.8
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=0.0
     - 72.6
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=127.0
     - 56.7
     - schematic
     - yes
   * - ss_cold_caplow cload=100p code=64.0
     - 68.23
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=0.0
     - 89.83
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=127.0
     - 86.64
     - schematic
     - yes
   * - ss_cold_caplow cload=10p code=64.0
     - 89.04
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=0.0
     - 84.35
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=127.0
     - 75.71
     - schematic
     - yes
   * - ss_cold_caplow cload=33p code=64.0
     - 82.23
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
     - 26.89
     - schematic
     - yes
   * - ff_hot_caphigh code=0.0 temp=125 vdd=1.62
     - 62.88
     - schematic
     - no
   * - ff_hot_caphigh code=127.0 temp=-40 vdd=1.62
     - 26.91
     - schematic
     - yes
   * - ff_hot_caphigh code=127.0 temp=125 vdd=1.62
     - 41.06
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=-40 vdd=1.62
     - 21.6
     - schematic
     - yes
   * - ff_hot_caphigh code=64.0 temp=125 vdd=1.62
     - 30.49
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=-40 vdd=1.62
     - 26.9
     - schematic
     - yes
   * - ff_hot_low code=0.0 temp=125 vdd=1.62
     - 62.92
     - schematic
     - no
   * - ff_hot_low code=127.0 temp=-40 vdd=1.62
     - 26.9
     - schematic
     - yes
   * - ff_hot_low code=127.0 temp=125 vdd=1.62
     - 41.07
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=-40 vdd=1.62
     - 21.69
     - schematic
     - yes
   * - ff_hot_low code=64.0 temp=125 vdd=1.62
     - 30.49
     - schematic
     - yes
   * - fs_cold code=0.0 temp=-40 vdd=1.62
     - 22.79
     - schematic
     - yes
   * - fs_cold code=0.0 temp=125 vdd=1.62
     - 50.77
     - schematic
     - no
   * - fs_cold code=127.0 temp=-40 vdd=1.62
     - 27.76
     - schematic
     - yes
   * - fs_cold code=127.0 temp=125 vdd=1.62
     - 42.38
     - schematic
     - yes
   * - fs_cold code=64.0 temp=-40 vdd=1.62
     - 23.72
     - schematic
     - yes
   * - fs_cold code=64.0 temp=125 vdd=1.62
     - 35.3
     - schematic
     - yes
   * - fs_hot code=0.0 temp=-40 vdd=1.62
     - 22.79
     - schematic
     - yes
   * - fs_hot code=0.0 temp=125 vdd=1.62
     - 50.77
     - schematic
     - no
   * - fs_hot code=127.0 temp=-40 vdd=1.62
     - 27.76
     - schematic
     - yes
   * - fs_hot code=127.0 temp=125 vdd=1.62
     - 42.38
     - schematic
     - yes
   * - fs_hot code=64.0 temp=-40 vdd=1.62
     - 23.72
     - schematic
     - yes
   * - fs_hot code=64.0 temp=125 vdd=1.62
     - 35.3
     - schematic
     - yes
   * - sf_cold code=0.0 temp=-40 vdd=1.62
     - 12.39
     - schematic
     - yes
   * - sf_cold code=0.0 temp=125 vdd=1.62
     - 65.62
     - schematic
     - no
   * - sf_cold code=127.0 temp=-40 vdd=1.62
     - 39.54
     - schematic
     - yes
   * - sf_cold code=127.0 temp=125 vdd=1.62
     - 53.35
     - schematic
     - no
   * - sf_cold code=64.0 temp=-40 vdd=1.62
     - 41.68
     - schematic
     - yes
   * - sf_cold code=64.0 temp=125 vdd=1.62
     - 53.83
     - schematic
     - no
   * - sf_hot code=0.0 temp=-40 vdd=1.62
     - 12.39
     - schematic
     - yes
   * - sf_hot code=0.0 temp=125 vdd=1.62
     - 65.62
     - schematic
     - no
   * - sf_hot code=127.0 temp=-40 vdd=1.62
     - 39.54
     - schematic
     - yes
   * - sf_hot code=127.0 temp=125 vdd=1.62
     - 53.35
     - schematic
     - no
   * - sf_hot code=64.0 temp=-40 vdd=1.62
     - 41.68
     - schematic
     - yes
   * - sf_hot code=64.0 temp=125 vdd=1.62
     - 53.83
     - schematic
     - no
   * - ss_cold code=0.0 temp=-40 vdd=1.62
     - 11.86
     - schematic
     - yes
   * - ss_cold code=0.0 temp=125 vdd=1.62
     - 49.34
     - schematic
     - yes
   * - ss_cold code=127.0 temp=-40 vdd=1.62
     - 39.17
     - schematic
     - yes
   * - ss_cold code=127.0 temp=125 vdd=1.62
     - 54.36
     - schematic
     - no
   * - ss_cold code=64.0 temp=-40 vdd=1.62
     - 40.25
     - schematic
     - yes
   * - ss_cold code=64.0 temp=125 vdd=1.62
     - 54.29
     - schematic
     - no
   * - ss_cold_caplow code=0.0 temp=-40 vdd=1.62
     - 11.85
     - schematic
     - yes
   * - ss_cold_caplow code=0.0 temp=125 vdd=1.62
     - 49.32
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=-40 vdd=1.62
     - 39.18
     - schematic
     - yes
   * - ss_cold_caplow code=127.0 temp=125 vdd=1.62
     - 54.38
     - schematic
     - no
   * - ss_cold_caplow code=64.0 temp=-40 vdd=1.62
     - 40.28
     - schematic
     - yes
   * - ss_cold_caplow code=64.0 temp=125 vdd=1.62
     - 54.21
     - schematic
     - no
