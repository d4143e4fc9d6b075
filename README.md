# gyre-shift

gyre-shift moves a micropower two-stage Miller amplifier from IHP SG13G2 3.3 V devices to SKY130 5 V devices at a 3.3 V supply, and signs the moved amplifier off on SKY130. The sizes are carried across kits by the unit-transistor method of "Sizing Transformation Technique for Analog Design Migration Across Different Technologies" (section II), and `gyre`, a Tcl tool, drives ngspice, xschem, Magic and `signoff`. The devices of both kits are characterised as unit transistors (`tables/`), which is the first release of the migration tool.

The amplifier is a PMOS input pair with a PMOS tail into an NMOS mirror, followed by an NMOS common-source stage with a PMOS current-source load. Cc with a series Rz closes the Miller loop, and a diode-connected PMOS takes the reference current from the `ibias` pin and sets the tail and second-stage currents by mirror ratios. The SKY130 block is the searched design (`designs/miller_opamp/sky130.searched.sizes`); the hand-sized design (`designs/miller_opamp/sizing_sky130.md`), the first block, is signed off beside it. The IHP source amplifier, which the migration starts from, has the same instances and is sized by gm/ID on the IHP unit-transistor tables by `designs/miller_opamp/size_ihp.tcl` (`make sizing`, described in IHP source amplifier). It is laid out by the same generator as the SKY130 designs, with the IHP kit's own device generators (`layout/kits/ihp-sg13g2.tcl`), and `signoff/miller_ihp.toml` signs it off after extraction against the IHP table. Two of the IHP kit's rules, LU.b and the wide-metal spacing, are also measured on it by KLayout scripts of our own (`make ihp-rules`).

| port | direction | description |
|---|---|---|
| vdd | supply | 3.3 V |
| vss | ground | 0 V |
| inp, inn | input | common mode 1.65 V in every bench but the slew bench, which steps inp from 1.15 to 2.15 V |
| out | output | drives 5 pF |
| ibias | input | reference current, sunk to vss by the bench: the design's own, from its sizes file (0.465336 uA for the SKY130 block, the searched design; 0.5 uA for the hand-sized design) |

## Set-up and use

On a fresh machine with the kits under `$PDK_ROOT` and the EDA tools of the image on the path, two commands do everything:

    make         # schematics, netlists and bench decks of both kits, the layouts of both SKY130 designs and the IHP source with their LEFs, from source, then the figures at tt_27 and the region reports
    make test    # the above, then `signoff run` whole for both kits, the CACE datasheets, the open items, and the
                 # project's own tests, among them fresh sweeps of every unit table and the width proof

Any other sizes file gets the same treatment by name. `make design SIZES=path/amp.sizes` types out its schematic under `build/schematic/amp/`, netlists it into `build/netlist/amp/` and writes the eight bench decks into `build/benches/amp/`, each fed the file's own reference current, after which `bin/gyre figures` and `bin/gyre regions` run on it. `make design-layout SIZES=path/amp.sizes` adds a layout in the file's kit, SKY130 or IHP, under `build/layout/amp/` and its LEF abstract under `build/lef/amp/`. A file elsewhere may not take the name of a sizes file under `designs/` (a second `sky130.sizes`, say), because its build would land on the block's.

A sizes file of your own migrates in one command, its schematic and netlist built on the way:

    bin/gyre migrate ihp-sg13g2 sky130 ~/amps/held.sizes        # writes ~/amps/held.sky130.sizes
    make design SIZES=~/amps/held.sky130.sizes
    bin/gyre regions sky130 ~/amps/held.sky130.sizes            # report and region proof against held.sizes

Every `-j N` takes a whole number of at least 1, and every seed is read as a decimal number (`-seed 010` is seed 10).

`.ci/run` installs the Debian packages the project uses (tcl8.6, tcllib, make) and runs `make test` with an empty HOME. The last line of `make test` is the test count, `N passed, N failed`.

`signoff` is a tool that the project needs: it is installed on the machine and tested there, and the project only configures it (`signoff/miller_sky130.toml`, `signoff/miller_ihp.toml`). It runs the kit's DRC and LVS, extracts parasitics, runs our benches on the extracted netlist at every corner of the specification and holds each figure against the specification's table. Each configuration names its design in `[vars]`, so `signoff run signoff/miller_sky130.toml -D design=sky130.migrated` runs the same checks on the files built for another SKY130 design. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `make test` prints.

## Tool

| command | does |
|---|---|
| `bin/gyre sizes SIZES` | reads and checks a sizes file against its kit and the topology's matched groups |
| `bin/gyre schematic KIT SIZES [-out PATH]` | writes the kit's xschem schematic of the amplifier: a committed design's beside its sizes, any other under `build/schematic/NAME/` |
| `bin/gyre deck SIZES BENCH [-out PATH]` | netlists one bench for the design's kit into `build/benches/NAME/`, fed the design's reference current |
| `bin/gyre figures KIT [SIZES] [-corner C] [-j N]` | runs the eight benches on the netlisted amplifier with our own runner, at most N ngspice jobs at once (one a core when -j is left out) |
| `bin/gyre regions KIT [SIZES] [-corner C] [-margin V] [-against SOURCE_SIZES]` | op-point of every transistor, its VGS-VTH by lookup of its current density in the unit table, its region, and every device short of the margin (100 mV); for a migrated design, the region proof against the source that its sizes file records, or against `-against SOURCE_SIZES` (`make region-proof`), which must be sized for the other kit. It exits 1 when a device sits outside the region that the topology aims it at, or when the proof fails; a device short of the margin in its aimed region is only named |
| `bin/gyre characterise KIT DEVICE -l L` | sweeps a W/L = 1 device and writes its unit table, `tables/KIT/DEVICE_L.csv` |
| `bin/gyre tables [-check 1]` | writes every unit table (`make tables`), or compares fresh sweeps with the committed tables |
| `bin/gyre kp SOURCE TARGET` | the Kp ratio, target over source, of each device type and L against VGS-VTH |
| `bin/gyre proof` | the width proof: devices of other widths against the unit tables, in their own kit and across kits |
| `bin/gyre migrate FROM TO SIZES [-out PATH]` | carries a sizes file to another kit by the unit-transistor method and prints the per-device report (`make migrate`), with the other branch's width for a device within 50 mV of threshold; a device whose region by lookup is not the one the topology aims it at stops it, and nothing is written. The source's schematic and netlist are built first when they are missing or older than SIZES, as `make design` builds them. Without `-out`, the project's IHP source goes to `designs/miller_opamp/sky130.migrated.sizes` and any other file beside itself, named for the target kit (`amp.sizes` to `amp.sky130.sizes`) |
| `bin/gyre datasheet DATASHEET [-source schematic\|rcx] [-j N] [-doc FOLDER]` | runs a CACE datasheet (`cace/*.yaml`) and judges every row: a failing row fails unless `signoff/pending` lists it (`make datasheets`, `doc/datasheets.rst`) |
| `bin/gyre search KIT SIZES -start migrated\|random -seed N [-population M] [-generations G] [-corners LIST] [-stop never\|limits\|targets] [-out PATH] [-log PATH] [-j N]` | the evolutionary sizer of release 3 over the W of each matched pair and of M6, the bias family's unit width and the copy counts of MT and M7, Cc, Rz and the reference current of SIZES, every L kept, towards the targets in `designs/miller_opamp/targets.tcl`; its log goes to `runs/search/`, a short one to `-log`, and with `-out` a candidate that meets every design target and keeps its offset there over 40 samples at every corner of the kit is written. With `-out` and `-stop limits` or `targets`, the run stops only on a candidate that passed its samples, goes on past one that failed them, and exits 1 when nothing was written; each sampled candidate is logged with its sampled offset beside its estimate (`make study`, `doc/search.rst`) |

The unit-transistor tables, the Kp ratio, the slope factor n and the width proof are described with their figures in `doc/characterisation.rst`, and the migration of the IHP source with its region proof and the four designs side by side (`tclsh scripts/table-one.tcl`) in `doc/migration.rst`.

A sizes file is the one source of a design's sizes, and its name without `.sizes` is the design's name. After the `kit` and `ibias` lines (a reference current from 10 nA to 100 uA, with its unit, as `0.5u`), and a `source` line in a file that `gyre migrate` wrote, a header line `instance model w l nf count` is followed by one line a device, where `w` is the width of one instance over its `nf` fingers and `count` the number of instances in parallel. A line that does not parse, or a size outside the kit's range, stops the tool with the file and line number and nothing is written. The `source` line holds the path of the sizes file that the design was migrated from, relative to the project's root when it lies inside it, and the region proof reads its source from there. `bin/gyre sizes` also checks that every transistor's L has a unit table in its kit, because the region report and the migration look devices up in them; a missing one is named with the lengths that have tables and the `bin/gyre characterise` command that adds one.

The topology (`designs/miller_opamp/topology.tcl`) declares three matched groups, and every sizes file must keep their rules so that the layout can place them. `gyre sizes` and every command that reads a file refuse one that breaks a rule, with the file, the line of the instance and the rule, and `gyre migrate` and `gyre search` write legal files by construction.

| group | devices | placed as | rule on the sizes |
|---|---|---|---|
| pair | M1, M2 | common centroid | the same model, w, nf, l and count on both, and nf times count even on each |
| mirror | M3, M4 | common centroid | as the pair |
| bias | MB, MT, M7 | one row of equal units | the same model, finger width (w/nf) and l on all three; the ratios come from nf and count |

An odd finger count can't be placed in common centroid, because a point-symmetric placement pairs every finger with another of the same device. A Cc larger than the kit's largest square (30 um on both kits, which is what their Magic generators draw) is given as a count of equal squares.

The runner writes each job into its own folder under `runs/` with the kit's own init file as `.spiceinit`, runs ngspice in batch with one thread, and runs at most as many jobs at once as there are cores. A job fails on a non-zero exit, an error line, a failed measure, or a figure it can't read. ngspice's output is kept line-buffered, so that its error lines stay in order with what it prints.

The sizer scores each candidate with `::gyre::figures::score`. The candidate's sizes are written as a sizes file in its own folder, typed out and netlisted exactly as `make design` would do it, and the op, ac and offset benches are run at the corners asked for. The corners of one process share one ngspice session, in which the temperature is set before each bench runs, so seven corners cost three sessions. The log of a session is cut at markers that name bench and corner, and the runner's rules are applied to each piece, so a failure voids its own corner, or every corner of the session when the whole run failed. The offset at each corner is estimated as the simulated systematic offset plus three sigma of the pair and the mirror, the mirror's share referred to the input by gm3/gm1 from the op-point. The matching coefficients are read from the kit's model files, which each kit description names.

## Repository

| folder | holds |
|---|---|
| gyre/, bin/ | the Tcl tool |
| kits/ | one description a kit (sky130, ihp-sg13g2): devices, ranges, corners |
| tables/ | unit-transistor tables, written by `bin/gyre characterise` and committed |
| designs/miller_opamp/ | sizes files (sky130, ihp, sky130.migrated and sky130.searched), the topology with its matched groups, the design targets, the hand-sizing note and the IHP sizing script, the generated schematics, and the hand design's LEF beside its schematic |
| views/ | the block's views as handed over (described in Views): the xschem symbol that every bench instantiates, the LEF abstract that `make lef` copies from `build/lef/sky130.searched/`, and the Verilog-A model that `make model` writes from the block's sign-off report and `make model-check` holds to the extracted netlist; the datasheet is `doc/datasheet.md` (`make datasheet-doc`) |
| benches/ | xschem testbenches |
| scripts/ | xschem netlisting in batch, and the side-by-side run of the four designs (`table-one.tcl`) |
| layout/ | the Magic layout generator, and the LEF writer that runs Magic's `lef write` on its output |
| cace/ | the CACE datasheets and templates, typed out by `cace/generate.tcl` from the benches and the locked limits, and CACE's offset script |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, design review, results, CI budget |
| tests/ | the test runner and its cases (cases/ for our own inputs, fixtures/ for files from elsewhere, faults/ for the planted bugs) |

Everything built goes to `build/` and every simulation to `runs/`; neither is committed.

## Packages

Every package that the statement of work names is served: ngspice, xschem, Magic, netgen and KLayout come with the machine image, tcllib from Debian, and CACE 2.13.0 comes from PyPI into a venv under `build/venv/` (`make cace`, which `make test` and so `.ci/run` call; Debian's python3-venv is installed for it). OpenVAF is on the image as `openvaf-r`. The pictures of the tables are drawn by `make pictures` with Debian's gnuplot-nox, which CI does not need.
