# AmeTriplerCells

AmeTriplerCells is a set of Python layout generators for the IHP SG13G2 process and, built from
them, a 24 GHz LO tripler with its temperature and process bias sensor. The generators draw on
the kit's SG13_dev PCells through KLayout, write each cell's schematic from the same parameters,
and are signed off with `signoff`.

The primitive library is being built first. The `hbt_pair` generator (an npn13G2 pair in common
centroid with dummies) is drawn in three sizes and passes DRC, LVS and extraction. The other
generators, the tripler, the sensor and the top are not built yet, and every open item is listed
in `signoff/pending`.

## Set-up

You need a Linux machine with these tools on `PATH`:

| tool | used for |
| --- | --- |
| Python 3.11 with pip | generators, benches, tests |
| KLayout 0.30 | drawing the kit's PCells (`klayout -zz -r`) |
| ngspice 45 | benches and tests |
| Magic and Netgen | used by `signoff` for LVS and extraction |
| `signoff` | the project's sign-off command |
| GNU make, patch | build and fault planting |

`PDK_ROOT` must point at the folder that holds the `ihp-sg13g2` kit. Then install the Python
packages:

```
python3 -m pip install -r requirements.txt
```

Every package that the requirements name is served on the build machine, so none was replaced.
The `klayout` package from PyPI gives Python 3.11 the `klayout.db` module, which the tests use
to draw and measure shapes where no kit PCell is needed. Kit PCells are drawn inside KLayout
itself (`klayout -zz -r`).

## Use

After set-up, two commands cover the project:

```
make
make test
```

`make` builds every layout, schematic, sidecar record and bench deck from source into `build/`
and reports each step. `make test` runs the tests, then `signoff run` on every configuration in
`signoff/`, and fails if a test failed or a run ended in FAIL or ERROR.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the build machine and is not
part of this repository. It runs the kit's DRC and LVS, extracts parasitics, runs the benches
on the extracted netlists at the locked corners and holds every figure against the
specification. The last line of each run is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is one of the rows of `signoff/pending`, which are
still open. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.

The specification is locked in `signoff/*.limits.toml`, copied from the project's lock, and each
configuration `signoff/NAME.toml` includes its own.

## Repository

| path | content |
| --- | --- |
| `ametripler/` | kit facts, PCell driver, canvas and cell runner, via-stack generator, records, primitive generators, schematic templates |
| `benches/` | bench deck templates and their post scripts |
| `signoff/` | configurations, locked limits, `pending` |
| `tests/` | pytest; `tests/cases/` for inputs and fixtures the project writes (the library's geometry fingerprints among them), `tests/faults/` for fault patches |
| `scripts/` | studies and probes |
| `doc/` | user guide, design review, block descriptions |

Read `doc/user_guide.rst` for the generators, the benches and the CI time table, and
`doc/design_review.rst` for the review of the plan.
