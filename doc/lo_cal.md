# limenrx LO calibration logic

## 1 Design

lo_cal sets the ring's 9-bit code by counting the prescaled LO against the 16 MHz reference. Two toggle flip-flops divide lo_div by 4 and clock a 13-bit counter. A measurement enables the counter for 1024 reference cycles (64 us), so the count is the LO frequency in MHz. The enable crosses into the LO domain through two flip-flops, and count_mhz is sampled after the counter has been idle for 8 reference cycles. The search is a 9-step successive approximation against a count of 2415, followed by one measurement of the next code, which saturates at 511. The nearer of the two codes is kept, and cal_fail is raised only when the kept code's count lies outside 2405 to 2425. A search takes 10 measurements, about 0.65 ms.

Each divided LO clock leaves its flip-flop through a kit clock buffer (sky130_fd_sc_hd__clkbuf_2), on whose output the flow defines its generated clock, because the clock tree builder fails on a clock defined at a divider's own output. The buffers are instantiated only when `LO_CAL_KIT_CELLS` is defined, as the flow does, and are plain wires in Icarus and in `make build`.

## 2 Ports

The ports of lo_cal are listed below.

| Port            | Direction | Clock   | Description                                            |
|-----------------|-----------|---------|--------------------------------------------------------|
| clk_ref         | input     |         | 16 MHz reference                                       |
| rst_n           | input     | clk_ref | reset, asserted low, asynchronous                      |
| start           | input     | clk_ref | starts a search                                        |
| lo_div          | input     |         | ring divided by 16 from the prescaler, 300 MHz at most |
| code[8:0]       | output    | clk_ref | trial code during a search, then the kept code         |
| cal_done        | output    | clk_ref | search finished                                        |
| cal_fail        | output    | clk_ref | kept code's count outside 2405 to 2425                 |
| count_mhz[12:0] | output    | clk_ref | count of the last measurement                          |

## 3 Verification

### 3.1 Logic bench

The logic bench (`benches/logic.py` with `benches/search_tb.sv`) runs the search in Icarus against the model's LO part, which toggles lo_div at f(code)/16 from a table, and checks how each search ends. The cases are listed below. A search that ends at the nearest code may be one code and less than 2 MHz away from the table's nearest, because a window counts either the floor or the ceiling of f(code) and two neighbouring counts can tie.

| Case           | f(code)                                                  | Required end                                          |
|----------------|----------------------------------------------------------|-------------------------------------------------------|
| nominal        | 1800 MHz plus 3 MHz a code                               | nearest code, no cal_fail                             |
| top_2412       | 2100 to 2412 MHz                                         | code 511, no cal_fail                                 |
| start_2418     | 2418 MHz plus 2 MHz a code                               | code 0, no cal_fail                                   |
| top_2400       | 2000 to 2400 MHz                                         | code 511, cal_fail                                    |
| above_all      | 2440 MHz plus 4 MHz a code                               | code 0, cal_fail                                      |
| fine_steps     | 2300 MHz plus 0.45 MHz a code                            | nearest code, no cal_fail                             |
| table_CORNER   | the loaded ring's lo_sweep table at each of the five corners | nearest code, cal_fail only outside 2405 to 2425 MHz |
| prescaler_skip | each corner's table, seen at f/32 above 2.4, 2.8, 3.2, 3.6, 4.0 and 4.4 GHz where the ring reaches them | cal_fail, or a code whose frequency and count both lie in 2405 to 2425 MHz |

The corner tables are committed in `model/lo_tables/`. `make lo_tables` writes them with `scripts/lo_tables.py` from lo_sweep runs at the five corners and refuses a run that printed no figures, and each file's first lines name the run. The skipping prescaler stands for a first TSPC stage that drops every other edge above some frequency (the failing case of the design review's R9). The reset test (`benches/reset_tb.sv`) counts unknown outputs two reference cycles after reset with lo_div stopped, and again after one measurement.

### 3.2 Flow

The flow bench (`benches/flow.py`) runs the kit's stock OpenROAD-flow-scripts with `flow/config.mk` in its run folder, from the RTL to the routed and filled GDS. It then reads `6_report.json` and `5_2_route.json` through `scripts/flow_report.py` and prints the worst setup and hold slack over both corners and the violations left after detailed routing. A hook (`flow/corner_slacks.tcl`) adds each corner's worst slack to the final report, and the bench fails when a report or one of those keys is missing. The flow's `make lvs` fails as installed, so the bench does not run it, and no LVS of lo_cal is made.

The flow repairs and times two Liberty corners, with a 5% derate on early and late paths (`set_timing_derate`) and a hold margin of 50 ps in repair.

| Corner | Liberty                          |
|--------|----------------------------------|
| slow   | sky130_fd_sc_hd__ss_100C_1v60    |
| fast   | sky130_fd_sc_hd__ff_n40C_1v95    |

The clocks of `flow/constraint.sdc` are listed below. lo_div is timed at 300 MHz, the top code at ff_cold (4749 MHz in lo_sweep, 4764 MHz in prescaler_range) divided by 16 and rounded up.

| Clock      | Defined on        | Period (ns) |
|------------|-------------------|-------------|
| clk_ref    | port clk_ref      | 62.5        |
| lo_div     | port lo_div       | 3.333       |
| lo_half    | half_buffer/X     | 6.667       |
| lo_quarter | quarter_buffer/X  | 13.33       |

The crossings keep an upper bound and have no hold check. The table below gives each bound, counted from the launching clock pin with clock latency ignored.

| Crossing                                | Bound (ns) |
|-----------------------------------------|------------|
| enable into the first synchroniser stage | 3.333     |
| counter into count_mhz                  | 13.33      |
| rst_n into the LO-domain flip-flops      | 15.83, with the port's 12.5 ns input delay |

Inputs and outputs other than the clocks carry 12.5 ns (20% of clk_ref) of external delay against clk_ref.

## 4 Results

### 4.1 Logic bench

`signoff sim signoff/limenrx.toml logic --corner tt` ran every case with no miss, so failures and reset_unknowns were both 0 (Icarus against the model's LO part, 19 CPU-s). The searches on the corner tables ended as listed below. The tables come from lo_sweep at each corner on the schematic.

| Corner  | f(code 0) MHz | f(code 511) MHz | Kept code | f MHz  | Count | Nearest code | f MHz  |
|---------|---------------|-----------------|-----------|--------|-------|--------------|--------|
| tt      | 1496.7        | 3533.5          | 114       | 2415.2 | 2416  | 114          | 2415.2 |
| ss_cold | 970.5         | 2485.4          | 452       | 2414.6 | 2415  | 452          | 2414.6 |
| ss_hot  | 1088.5        | 2554.8          | 395       | 2413.7 | 2414  | 396          | 2415.2 |
| ff_cold | 2090.1        | 4748.6          | 22        | 2410.2 | 2410  | 22           | 2410.2 |
| ff_hot  | 2132.2        | 4595.5          | 20        | 2409.4 | 2409  | 20           | 2409.4 |

With a prescaler that skips above a frequency, 13 of the 17 searches ended in cal_fail and 4 at the nearest code (tt above 3.2 GHz, ff_cold above 4.4 GHz, ff_hot above 4.0 and 4.4 GHz). A search ended in cal_fail wherever the skipping frequency lay below 2415 MHz or below the first trial's frequency (code 256), because a code counted at f/32 reads below 2415 and every later trial is higher still.

### 4.2 Flow

`make flow_picture` (the flow bench at tt into `build/flow`, then `layout/layout_png.py lo_cal`) gave the figures below. The flow took 686 CPU-s, 7.7 minutes of wall time on two threads. About 140 CPU-s go to the pin access search in global routing and most of the rest to detailed routing, whose four full passes and one pass over a last stubborn violation take 70 to 170 s each.

| Figure                        | Slow   | Fast   | Worst  |
|-------------------------------|--------|--------|--------|
| setup slack (ns)              | 2.241  | 3.014  | 2.241  |
| hold slack (ns)               | 0.715  | 0.219  | 0.219  |
| violations after routing      |        |        | 0      |

The worst setup path is the enable crossing against its 3.333 ns bound. The block holds 100 flip-flops and 1039 cells with taps, 7701 um2 of cells on a 132 um square die (46% utilisation). The routed block is shown below, metal layers only.

![lo_cal routed](lo_cal_layout.png)

## 5 Open points

No LVS is run on lo_cal, because the flow's `make lvs` fails as installed.

The flow's 11 CPU-minutes are more than the few minutes aimed at. Detailed routing reuses global routing's pin access, which saved about 2.4 CPU-minutes. Raising the utilisation to 60% or moving the lowest routing layer to met2 made detailed routing slower.

The prescaler case holds because half of every corner's top frequency (2375 MHz at ff_cold) lies below 2405 MHz, so a code that the prescaler counts at f/32 can never be kept without cal_fail. A ring above 4810 MHz with a skipping prescaler would be kept at a wrong code with no cal_fail, and lo_cal cannot tell the two apart. The ring's top code at ff_cold is 1.3% below that frequency, and the prescaler_range rows hold the division at each corner's top code.
