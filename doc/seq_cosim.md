# The sequencer in ngspice: d_cosim, Verilator and signoff

`spice/fouref_seq_cosim.spice` runs the RTL `rtl/fouref_seq.sv` inside an ngspice transient. This page
tells you how it is built and referenced, and which traps to avoid (ngspice-45, Verilator 5.046, this
machine's signoff).

## Files
- `rtl/fouref_seq.sv`: the sequencer (synthesisable; the IP instantiates it).
- `rtl/fouref_seq_cosim.sv`: simulation wrapper with one input vector `i = {en, clk}` and one
  output vector `o = {pd, dis, por, fast, ready}`. It is for simulation only, and the IP's netlist
  instantiates fouref_seq itself.
- `Makefile`, target `cosim`: `build/cosim/fouref_seq_cosim.so`, built by ngspice's `vlnggen`
  script (`/usr/local/share/ngspice/scripts/vlnggen`), which runs Verilator and g++ (-Os, no
  -march). `make clean` removes `build/cosim`.
- `spice/fouref_seq_cosim.spice`: `.subckt fouref_seq_cosim vdd vss en clk pd dis por fast ready`,
  adc_bridge -> d_cosim -> dac_bridge -> the kit's `sg13g2_buf_1` on vdd/vss.
- `benches/seq_cosim.sp` (signoff bench `seq_cosim`) and its test `tests/seq_cosim/test_bench.sh`,
  which `tests/test_seq_cosim.py` runs under pytest. Both need `make cosim` first, and `make test-unit`
  builds it.

## Building the library
- `ngspice vlnggen -- VERILATOR_ARGS FILES`; the `--` keeps ngspice from taking Verilator's
  options as its own.
- vlnggen names its output after the first argument that ends in `.v`. With only `.sv` files it
  writes a hidden file `.so` and a folder `_obj_dir`. The Makefile links
  `build/cosim/fouref_seq_cosim.v` to the wrapper and passes that link first.
- vlnggen works in the current folder and refuses to run if an `inputs.h` is there: the Makefile
  runs it in a fresh `build/cosim`.
- vlnggen (ngspice) exits 0 even when Verilator or g++ fails. The Makefile checks that the `.so`
  exists and prints `vlnggen.log` if it does not.
- Port order: vlnggen lists the ports in the order Verilator declares them in `Vlng.h`, not in
  the module header's order. So the wrapper has one vector each way. In the shim (verilator_shim.cpp),
  the first bit of an XSPICE vector is the most significant one. So `[en_d clk_d]` gives
  `i[1] = en`, `i[0] = clk`, and `[pd_d dis_d por_d fast_d ready_d]` gives `o[4] ... o[0]`.
- Initial state: Verilator starts every flop at 0, and d_cosim starts every output at 0. With en
  low from t = 0 no negedge ever comes, so the outputs would read 00000 (pd = 0) until the first
  clock edge. `--x-initial-edge` makes the async reset fire at the first evaluation. pd is then 1
  from the first timestep (checked with eprint in a small exploration deck: pd = 1 at 0.2 ns).
  In that deck, d_cosim printed `WARNING: output scheduled with impossible delay
  (0)` for this first output and used 1 ps instead. The bench does not print this warning.
- The shim is two-state: an UNKNOWN input (the adc_bridge between its thresholds) is ignored, so
  the bit keeps its last value. The dead band between in_low and in_high therefore acts as
  hysteresis.

## Referencing the library
- The model card has `simulation="$ROOT/build/cosim/fouref_seq_cosim.so"`. `signoff sim`
  replaces `$ROOT` by the project root in the deck and in every file the deck includes. It runs
  each deck in its own folder, under `build/signoff/`. In a copy of the project (signoff's fault
  copies) `$ROOT` is the copy, so the copy's own library is loaded.
- Things that do not work:
  - a relative path: `dlopen()` reads it from ngspice's working folder, which is the run folder
    under signoff;
  - `$ROOT` or any variable in a plain ngspice run: ngspice expands none in a model's string.
    It does expand an environment variable in an `.include` path;
  - a string `.param` in `simulation={...}`: it loads, but ngspice lowers the path's case, so a
    folder with capitals breaks;
  - an absolute path written out by make into an included file: it works, but a copy of the
    project with its `build/` keeps pointing at the original's library.
- If the library is missing, ngspice does not stop. d_cosim prints `Message: d_cosim failed to
  load simulation binary` and keeps its outputs at 0. signoff counts that message as an error (checked: with `build/cosim` moved away,
  `signoff sim ... --corner tt` printed `ngspice: ... d_cosim failed to load simulation binary`
  and no figure). The bench's measures also find no edge and fail: no figure is printed (tested by the no_lib case).
- A plain ngspice run needs `$ROOT` written out. From the project root, after `make cosim`:

      mkdir -p build/plain && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/plain/
      sed "s|\$ROOT|$PWD|g" spice/fouref_seq_cosim.spice > build/plain/fouref_seq_cosim.spice
      sed "s|\.\./spice/fouref_seq_cosim\.spice|fouref_seq_cosim.spice|" benches/seq_cosim.sp > build/plain/seq_cosim.sp
      (cd build/plain && PDK=ihp-sg13g2 ngspice -b seq_cosim.sp)

  Another way is to rerun signoff's flattened deck in its run folder:
  `SPICE_USERINIT_DIR=<abs>/build/signoff/fouref.sim.seq_cosim/spice ngspice -b run.sp`.
  Each way was run once at tt and printed the figures below (the first one without signoff's
  options, so to within 2 ns).

## Bridges, cells and delays
- XSPICE defaults every bridge and gate delay to 1 ns. Each one is set in the subcircuit:
  - adc_bridge: 1 ps;
  - d_cosim: 200 ps, an estimate of a library flop's clock-to-output time at typical;
  - dac_bridge: 100 ps rise and fall.
  The real edges come from the sg13g2_buf_1 transistors.
- Thresholds are `0.45*vdd` and `0.55*vdd` of the corner's parameter vdd, not of the rail. The
  bridges sense and drive differentially against vss (`%vd(x vss)`).
- The dac_bridge is an ideal source into the buffers' gates. Its high level is the parameter vdd,
  so it can sit above the rail while the rail ramps. Only the buffers follow the rail.
- Standard cells: the subcircuit file includes `sg13g2_stdcell.spice` by name, and ngspice finds
  it through the kit's `.spiceinit` sourcepath. signoff drops that line as a kit file and adds
  the kit's netlist of sg13g2_buf_1 to its `cells.spice` itself. Checked: the signoff run's
  `cells.spice` holds the sg13g2_buf_1 subcircuit, and signoff reports "Schematic of
  sg13g2_buf_1".
- Not modelled: the logic's set-up and hold times, metastability and supply current.

## Figures
The table has the schematic buffers and the Verilator model of the RTL. It comes from
`signoff sim signoff/fouref.toml seq_cosim --corner tt,ss,ff --samples 0` on commit fef7d54, one run at each corner.
Times are in us from t = 0, at the 50% point of each edge. en rises when the rail passes 1.0 V.

| corner | t_dis_us | t_pd_fall_us | t_por_us | t_fast_us | t_ready_us | order_ok |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C)  | 10.505 | 14.505 | 46.505 | 54.504 | 150.5 | 1 |
| ss (1.08 V, 0 C)  | 11.503 | 15.505 | 47.505 | 55.503 | 151.5 | 1 |
| ff (1.32 V, 100 C)| 10.504 | 14.504 | 46.504 | 54.505 | 150.5 | 1 |

These are the RTL's clock edges 3, 7, 39, 47 and 143 after en, each a few ns late:
- at ss, en passes at 9.26 us, after the 8.5 us edge, so every edge is one period later;
- at ff, en passes at 7.58 us, after the 7.5 us edge, so ff lands on the same edges as tt.

The phase lengths (4, 32, 8, 96 periods) are the same at every corner, as they must be for a
clocked sequencer with one model at all corners.

## Tests of the bench

`bash tests/seq_cosim/test_bench.sh`, run from the project's root after `make cosim`, runs the bench in
plain ngspice at the typical corner (the deck's own .lib lines) and prints one line a case. It exits 1 if
any case fails.

| case | what it checks |
|---|---|
| known | the deck as it is: each edge within 20 ns of the clock edge that the RTL puts it on (en passes its threshold at 8.3 us, then edges 3, 7, 23, 31 and 79), and order_ok = 1 |
| swapped | por and fast swapped at the instance, so order_ok must be 0 |
| no_lib | `$ROOT` pointing at a folder with no library, so no figure may be printed |
| no_clock | clk held at 0, so no figure may be printed |
