# Static timing of reset_sync

The design tests/cases/reset_sync is mapped by Yosys onto the Liberty files of build/lib/ff_100C_1v95 and timed by OpenSTA with the constraints of sta/reset_sync.tcl. This report is written again by `make sta STA_LIBRARIES=build/lib/ff_100C_1v95`.

| item | value |
|---|---|
| library folder | build/lib/ff_100C_1v95 |
| Liberty files | dfrtp_1.lib, dfrtp_4.lib, dfstp_2.lib, sdfrtn_1.lib |
| design | reset_sync without its latch, as no cell of the folder has a latch group |
| tools | OpenSTA 3.1.0, Yosys 0.69+post |
| command | `STA_LIBRARIES=build/lib/ff_100C_1v95 STA_NETLIST=build/sta/reset_sync.v sta -no_init -no_splash -exit sta/reset_sync.tcl` |
| result | fail |

## Problems

- no register-to-register setup path was reported
- no register-to-register hold path was reported
- sky130_fd_sc_hd__dfrtp_1 lacks its setup group
- sky130_fd_sc_hd__dfrtp_1 lacks its hold group
- sky130_fd_sc_hd__dfrtp_4 lacks its recovery group
- sky130_fd_sc_hd__dfrtp_4 lacks its setup group
- sky130_fd_sc_hd__dfrtp_4 lacks its hold group
- sky130_fd_sc_hd__dfstp_2 lacks its setup group
- sky130_fd_sc_hd__dfstp_2 lacks its hold group
- sky130_fd_sc_hd__sdfrtn_1 lacks its recovery group
- sky130_fd_sc_hd__sdfrtn_1 lacks its removal group
- sky130_fd_sc_hd__sdfrtn_1 lacks its setup group
- sky130_fd_sc_hd__sdfrtn_1 lacks its hold group

## Slack

Slack is in ns, the least over the paths of each check and route.

| check | route | paths | worst slack | endpoint |
|---|---|---|---|---|
| setup | register to output | 2 | 7.587 | rst_sync_n |
| hold | register to output | 2 | 2.310 | serial_out |
| recovery | input to register | 2 | 8.171 | _4_/RESET_B |
| recovery | register to register | 4 | 9.737 | _0_/RESET_B |
| removal | input to register | 2 | 1.770 | _4_/RESET_B |
| removal | register to register | 4 | 0.147 | _0_/RESET_B |

## Constraint groups

Every flop and latch of the library folder, as OpenSTA reads it, must hold recovery, removal, setup and hold groups. A group is present when any pin of the cell has it.

| cell | group | status |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | present |
| sky130_fd_sc_hd__dfrtp_1 | removal | present |
| sky130_fd_sc_hd__dfrtp_1 | setup | lacking |
| sky130_fd_sc_hd__dfrtp_1 | hold | lacking |
| sky130_fd_sc_hd__dfrtp_4 | recovery | lacking |
| sky130_fd_sc_hd__dfrtp_4 | removal | present |
| sky130_fd_sc_hd__dfrtp_4 | setup | lacking |
| sky130_fd_sc_hd__dfrtp_4 | hold | lacking |
| sky130_fd_sc_hd__dfstp_2 | recovery | present |
| sky130_fd_sc_hd__dfstp_2 | removal | present |
| sky130_fd_sc_hd__dfstp_2 | setup | lacking |
| sky130_fd_sc_hd__dfstp_2 | hold | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | recovery | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | removal | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | setup | lacking |
| sky130_fd_sc_hd__sdfrtn_1 | hold | lacking |

## Worst setup path

```
Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: rst_sync_n (output port clocked by clk)
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _4_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.413    0.413 ^ _4_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.413 ^ rst_sync_n (out)
            0.413   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -0.413   data arrival time
-----------------------------------------------------------
            7.587   slack (MET)
```

## Worst hold path

```
Startpoint: _3_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: serial_out (output port clocked by clk)
Path Group: clk
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _3_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.310    0.310 ^ _3_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.310 ^ serial_out (out)
            0.310   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000   clock reconvergence pessimism
  -2.000   -2.000   output external delay
           -2.000   data required time
-----------------------------------------------------------
           -2.000   data required time
           -0.310   data arrival time
-----------------------------------------------------------
            2.310   slack (MET)
```

## Worst recovery path

```
Startpoint: rst_n (input port clocked by clk)
Endpoint: _4_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   2.000    2.000 ^ input external delay
   0.000    2.000 ^ rst_n (in)
   0.000    2.000 ^ _4_/RESET_B (sky130_fd_sc_hd__dfrtp_1)
            2.000   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
           10.000 ^ _4_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.171   10.171   library recovery time
           10.171   data required time
-----------------------------------------------------------
           10.171   data required time
           -2.000   data arrival time
-----------------------------------------------------------
            8.171   slack (MET)
```

## Worst removal path

```
Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000 ^ _4_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.413    0.413 ^ _4_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.413 ^ _0_/RESET_B (sky130_fd_sc_hd__dfrtp_1)
            0.413   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (ideal)
   0.000    0.000   clock reconvergence pessimism
            0.000 ^ _0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.266    0.266   library removal time
            0.266   data required time
-----------------------------------------------------------
            0.266   data required time
           -0.413   data arrival time
-----------------------------------------------------------
            0.147   slack (MET)
```

## check_setup -verbose

```
(no findings)
```
