# Capacitor array cases

Each case is a placement map in TOML that `draw_array.py` turns into GDS in the test's own folder, and `tests/test_common_centroid.py` runs the common-centroid check on it against the description it names. The map reads as a `CmimArray` placement does, rows from north to south, with a terminal's letter, `#` for a dummy and `.` for an empty site. A unit is drawn as the kit's cap_cmim unit is, on the layers of `dendrite.checks.LAYERS`.

| Key | Meaning |
|---|---|
| `description` | the description to check against, from the top of the repository |
| `placement` | the drawn map |
| `cell` | the drawn cell's name, the description's name when left out |
| `[[moved]]` | `site = [column, row]` (row 0 at the south edge) and `by = [dx, dy]` in um |
| `[[wired]]` | `site`, with `top` (`TOP`, `VSS` or `open`) and `bottom` (a net or `open`) in place of the map's |
| `[[shape]]` | an extra `box = [x0, y0, x1, y1]` in um on `layer` |
| `[[label]]` | an extra `text` on the text layer of `layer`, `at = [x, y]` in um |
| `omit` | layers left out of the drawing |

A terminal's unit has its top plate on TOP and its bottom plate on the terminal, and a dummy has both on VSS. TOP is carried on TopMetal1 lines in the channels between columns, joined north of the array, and each unit on it has a stub to the channel east of it (west in the last column). Every bottom net has a Metal4 track in every row, reached by a Via4 from each of its plates, and the tracks of one net meet on a Metal3 line west of the array that is labelled south of it. A top plate on `VSS` is tied to its own bottom plate by a TopVia1 outside the MIM, as a dummy is, so on a terminal's unit it shorts the two plates.

The two descriptions here freeze the maps of `cells/primitives`, so that the cases keep their coordinates when a real map changes. The real arrays are built and checked by the same test file.
