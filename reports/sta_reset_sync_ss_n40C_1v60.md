# Static timing of reset_sync

The design tests/cases/reset_sync is mapped by Yosys onto the Liberty files of build/lib/ss_n40C_1v60 and timed by OpenSTA with the constraints of sta/reset_sync.tcl. This report is written again by `make sta STA_LIBRARIES=build/lib/ss_n40C_1v60`.

| item | value |
|---|---|
| library folder | build/lib/ss_n40C_1v60 |
| Liberty files | dfbbn_2.lib, dfrtp_1.lib, dfstp_2.lib, dlrtn_1.lib, sdfrtn_1.lib |
| design | reset_sync |
| tools | OpenSTA 3.1.0, Yosys 0.69+post |
| command | `STA_LIBRARIES=build/lib/ss_n40C_1v60 STA_NETLIST=build/sta/reset_sync.v sta -no_init -no_splash -exit sta/reset_sync.tcl` |
| result | fail |

## Problems

- STA output line 2: Warning: There are 2 unconstrained endpoints.
- 2 unconstrained endpoint(s): rst_sync_n, serial_out
- no register-to-register setup path was reported
- no register-to-register hold path was reported
- no recovery check was reported
- no removal check was reported
- sky130_fd_sc_hd__dfbbn_2 lacks its recovery group
- sky130_fd_sc_hd__dfbbn_2 lacks its removal group
- sky130_fd_sc_hd__dfbbn_2 lacks its setup group
- sky130_fd_sc_hd__dfbbn_2 lacks its hold group
- sky130_fd_sc_hd__dfrtp_1 lacks its recovery group
- sky130_fd_sc_hd__dfrtp_1 lacks its removal group
- sky130_fd_sc_hd__dfrtp_1 lacks its setup group
- sky130_fd_sc_hd__dfrtp_1 lacks its hold group
- sky130_fd_sc_hd__dfstp_2 lacks its recovery group
- sky130_fd_sc_hd__dfstp_2 lacks its removal group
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
| setup | register to output | 1 | 2.011 | held |
| hold | register to output | 1 | 7.609 | held |

## Constraint groups

Every flop and latch of the library folder, as OpenSTA reads it, must hold recovery, removal, setup and hold groups. A group is present when any pin of the cell has it.

| cell | group | status |
|---|---|---|
| sky130_fd_sc_hd__dfbbn_2 | recovery | lacking |
| sky130_fd_sc_hd__dfbbn_2 | removal | lacking |
| sky130_fd_sc_hd__dfbbn_2 | setup | lacking |
| sky130_fd_sc_hd__dfbbn_2 | hold | lacking |
| sky130_fd_sc_hd__dfrtp_1 | recovery | lacking |
| sky130_fd_sc_hd__dfrtp_1 | removal | lacking |
| sky130_fd_sc_hd__dfrtp_1 | setup | lacking |
| sky130_fd_sc_hd__dfrtp_1 | hold | lacking |
| sky130_fd_sc_hd__dfstp_2 | recovery | lacking |
| sky130_fd_sc_hd__dfstp_2 | removal | lacking |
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
   0.989    5.989 ^ _0_/Q (sky130_fd_sc_hd__dlrtn_1)
   0.000    5.989 ^ held (out)
            5.989   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -5.989   data arrival time
-----------------------------------------------------------
            2.011   slack (MET)
```

## Worst hold path

```
Startpoint: _0_ (negative level-sensitive latch clocked by hold_n)
Endpoint: held (output port clocked by clk)
Path Group: clk
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   5.000    5.000   clock hold_n (fall edge)
   0.000    5.000   clock network delay (ideal)
   0.000    5.000 v _0_/GATE_N (sky130_fd_sc_hd__dlrtn_1)
   0.609    5.609 v _0_/Q (sky130_fd_sc_hd__dlrtn_1)
   0.000    5.609 v held (out)
            5.609   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000   clock reconvergence pessimism
  -2.000   -2.000   output external delay
           -2.000   data required time
-----------------------------------------------------------
           -2.000   data required time
           -5.609   data arrival time
-----------------------------------------------------------
            7.609   slack (MET)
```

## Worst recovery path

No path was reported.

## Worst removal path

No path was reported.

## check_setup -verbose

```
Warning: There are 2 unconstrained endpoints.
  rst_sync_n
  serial_out
```
