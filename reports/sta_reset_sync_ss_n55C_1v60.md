# Static timing of reset_sync

The design tests/cases/reset_sync is mapped by Yosys onto the Liberty files of build/lib/ss_n55C_1v60 and timed by OpenSTA with the constraints of sta/reset_sync.tcl. This report is written again by `make sta STA_LIBRARIES=build/lib/ss_n55C_1v60`.

| item | value |
|---|---|
| library folder | build/lib/ss_n55C_1v60 |
| Liberty files | dfbbn_2.lib, dfrtp_1.lib, dfrtp_4.lib, dfstp_2.lib, dlrtn_1.lib, sdfrtn_1.lib |
| design | reset_sync |
| tools | OpenSTA 3.1.0, Yosys 0.69+post |
| command | `STA_LIBRARIES=build/lib/ss_n55C_1v60 STA_NETLIST=build/sta/reset_sync.v sta -no_init -no_splash -exit sta/reset_sync.tcl` |
| result | fail |

## Problems

- no register-to-register setup path was reported
- no register-to-register hold path was reported
- sky130_fd_sc_hd__dfbbn_2 lacks its recovery group
- sky130_fd_sc_hd__dfbbn_2 lacks its removal group
- sky130_fd_sc_hd__dfbbn_2 lacks its setup group
- sky130_fd_sc_hd__dfbbn_2 lacks its hold group
- sky130_fd_sc_hd__dfrtp_1 lacks its setup group
- sky130_fd_sc_hd__dfrtp_1 lacks its hold group
- sky130_fd_sc_hd__dfrtp_4 lacks its setup group
- sky130_fd_sc_hd__dfrtp_4 lacks its hold group
- sky130_fd_sc_hd__dfstp_2 lacks its setup group
- sky130_fd_sc_hd__dfstp_2 lacks its hold group
- sky130_fd_sc_hd__dlrtn_1 lacks its recovery group
- sky130_fd_sc_hd__dlrtn_1 lacks its removal group
- sky130_fd_sc_hd__dlrtn_1 lacks its setup group
- sky130_fd_sc_hd__dlrtn_1 lacks its hold group
- sky130_fd_sc_hd__sdfrtn_1 lacks its recovery group
- sky130_fd_sc_hd__sdfrtn_1 lacks its setup group
- sky130_fd_sc_hd__sdfrtn_1 lacks its hold group

## Slack

Slack is in ns, the least over the paths of each check and route.

| check | route | paths | worst slack | endpoint |
|---|---|---|---|---|
| setup | register to output | 3 | 1.983 | held |
| hold | register to output | 3 | 2.775 | serial_out |
| recovery | input to register | 2 | 8.406 | _5_/RESET_B |
| recovery | register to register | 4 | 9.285 | _1_/RESET_B |
| removal | input to register | 2 | 1.413 | _5_/RESET_B |
| removal | register to register | 4 | 0.186 | _1_/RESET_B |

## Constraint groups

Every flop and latch of the library folder, as OpenSTA reads it, must hold recovery, removal, setup and hold groups. A group is present when any pin of the cell has it.

| cell | group | status |
|---|---|---|
| sky130_fd_sc_hd__dfbbn_2 | recovery | lacking |
| sky130_fd_sc_hd__dfbbn_2 | removal | lacking |
| sky130_fd_sc_hd__dfbbn_2 | setup | lacking |
| sky130_fd_sc_hd__dfbbn_2 | hold | lacking |
| sky130_fd_sc_hd__dfrtp_1 | recovery | present |
| sky130_fd_sc_hd__dfrtp_1 | removal | present |
| sky130_fd_sc_hd__dfrtp_1 | setup | lacking |
| sky130_fd_sc_hd__dfrtp_1 | hold | lacking |
| sky130_fd_sc_hd__dfrtp_4 | recovery | present |
| sky130_fd_sc_hd__dfrtp_4 | removal | present |
| sky130_fd_sc_hd__dfrtp_4 | setup | lacking |
| sky130_fd_sc_hd__dfrtp_4 | hold | lacking |
| sky130_fd_sc_hd__dfstp_2 | recovery | present |
| sky130_fd_sc_hd__dfstp_2 | removal | present |
| sky130_fd_sc_hd__dfstp_2 | setup | lacking |
| sky130_fd_sc_hd__dfstp_2 | hold | lacking |
| sky130_fd_sc_hd__dlrtn_1 | recovery | lacking |
| sky130_fd_sc_hd__dlrtn_1 | removal | lacking |
| sky130_fd_sc_hd__dlrtn_1 | setup | lacking |
| sky130_fd_sc_hd__dlrtn_1 | hold | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | recovery | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | removal | present |
| sky130_fd_sc_hd__sdfrtn_1 | setup | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | hold | lacking |

## Worst setup path

```
Startpoint: _0_ (negative level-sensitive latch clocked by hold_n)
Endpoint: held (output port clocked by clk)
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   5.000    5.000   clock hold_n (fall edge)
   0.000    5.000   clock network delay (ideal)
   0.000    5.000 v _0_/GATE_N (sky130_fd_sc_hd__dlrtn_1)
   1.017    6.017 ^ _0_/Q (sky130_fd_sc_hd__dlrtn_1)
   0.000    6.017 ^ held (out)
            6.017   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -6.017   data arrival time
-----------------------------------------------------------
            1.983   slack (MET)
```

## Worst hold path

```
Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: serial_out (output port clocked by clk)
Path Group: clk
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _4_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.775    0.775 ^ _4_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.775 ^ serial_out (out)
            0.775   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000   clock reconvergence pessimism
  -2.000   -2.000   output external delay
           -2.000   data required time
-----------------------------------------------------------
           -2.000   data required time
           -0.775   data arrival time
-----------------------------------------------------------
            2.775   slack (MET)
```

## Worst recovery path

```
Startpoint: rst_n (input port clocked by clk)
Endpoint: _5_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   2.000    2.000 ^ input external delay
   0.000    2.000 ^ rst_n (in)
   0.000    2.000 ^ _5_/RESET_B (sky130_fd_sc_hd__dfrtp_1)
            2.000   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
           10.000 ^ _5_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.406   10.406   library recovery time
           10.406   data required time
-----------------------------------------------------------
           10.406   data required time
           -2.000   data arrival time
-----------------------------------------------------------
            8.406   slack (MET)
```

## Worst removal path

```
Startpoint: _5_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _1_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _5_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.988    0.988 ^ _5_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.988 ^ _1_/RESET_B (sky130_fd_sc_hd__dfrtp_1)
            0.988   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000   clock reconvergence pessimism
            0.000 ^ _1_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.802    0.802   library removal time
            0.802   data required time
-----------------------------------------------------------
            0.802   data required time
           -0.988   data arrival time
-----------------------------------------------------------
            0.186   slack (MET)
```

## check_setup -verbose

```
(no findings)
```
