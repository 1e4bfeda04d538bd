Layout views
============

The generator draws every cell once, as rectangles on the kit's layers, and writes three views of that one drawing. Each view has its own writer, so a fault in one writer shows up in that view only. For that reason CI judges the GDS and the Magic view separately.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - View
     - Writer
     - Judged in CI by
   * - build/gds/CELL.gds
     - gds21
     - ``signoff run signoff/yamuk.toml``, every check
   * - build/mag/CELL.mag
     - our own, in src/mag.rs
     - ``signoff run signoff/yamuk-mag.toml --only drc,abutment,lvs,faults``
   * - build/lef/CELL.lef
     - lef21
     - the lef check of the first run, and the rebuilt check against lef/

Both configurations take their cells, schematics, LEF files and abutment partners from signoff/yamuk-library.toml, so a new cell is listed once. The second run judges the .mag as the GDS that Magic 8.3 writes from it.

The Magic view
--------------

Magic has no types for implants or for areaid.standardc. It generates them from the device types when it writes GDS, and ORs in the mask hints of the cell. So the writer paints the drawing as Magic's tile types (scnmos, scpmoshvt, ndiffc, polycont, locali, viali, metal1 and so on) and stores hvtp, npc, nsdm, psdm and areaid.standardc as the properties MASKHINTS_HVTP, MASKHINTS_NPC, MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_STDCELL. The cell outline is the property FIXED_BBOX, and the LEF class, site and symmetry are properties too. The timestamp is 0, so that two builds give the same file.

The fault mag_strap_moved in signoff/yamuk-mag.toml moves one signal li1 strap of the .mag writer's output by one track (0.34 µm) onto the li1 of another net. On c2_1 it shorts Q to SN. Its build step redraws every cell from the last z3 result and fails unless the GDS and LEF are byte for byte the same as before, so the first run is not affected. In a copy of the tree of commit 9fa20ad with the patch applied and the cells redrawn, both configurations were also run with --only, outside CI. The Magic view failed lvs, drc (li.5) and abutment, while the GDS passed drc, abutment, lvs and lef.

Known differences
-----------------

These were seen on the 7-site c2_1 of the trunk model, drawn by ``make redraw`` with the generator of commit db62dc6 from the z3 result of a ``make`` run on this machine. ``signoff extract signoff/yamuk-mag.toml yamuk__c2_1`` wrote build/extracted/yamuk__c2_1.gds from the .mag, and the KLayout script below compared it with build/gds/yamuk__c2_1.gds, layer by layer and by label.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - What
     - Seen
   * - Cell boundary
     - We draw it on 236/0. Magic writes it from FIXED_BBOX on 235/4 and drops our 236/0. Both cover the whole cell (17.5168 µm²). signoff passed drc, abutment and lvs with either.
   * - Every other layer
     - Equal. The XOR of the two files is empty on every drawn layer (64/20, 65/20, 66/20, 66/44, 67/20, 67/44, 68/20), every implant and marker that Magic regenerates (78/44, 93/44, 94/20, 95/20, 81/4), and every pin and label layer. The label texts are the same.
   * - Mask-hint warning
     - Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four.  Truncated." once for each hint rectangle when it loads the .mag, seven times for c2_1. It prints the same line twice for the kit's own sky130_fd_sc_hd__tapvpwrvgnd_1.mag, whose two hint properties hold one rectangle each. Nothing is truncated: the hint layers come out equal in the XOR above.
   * - Timestamp
     - Magic notes that the cell has a zero timestamp and should be written out. Nothing else follows from it.

The comparison, run with $PYTHON_EXE:

.. code-block:: python

   import sys
   import klayout.db as db

   def layers(path):
       layout = db.Layout()
       layout.read(path)
       top = layout.top_cell()
       shapes = {}
       for info in layout.layer_infos():
           region = db.Region(top.begin_shapes_rec(layout.find_layer(info)))
           region.merge()
           shapes[(info.layer, info.datatype)] = region
       return shapes

   def labels(path):
       layout = db.Layout()
       layout.read(path)
       top = layout.top_cell()
       found = []
       for info in layout.layer_infos():
           for shape in top.shapes(layout.find_layer(info)).each():
               if shape.is_text():
                   found.append((shape.text_string, info.layer, info.datatype))
       return sorted(found)

   ours, magic = layers(sys.argv[1]), layers(sys.argv[2])
   for key in sorted(set(ours) | set(magic)):
       a, b = ours.get(key, db.Region()), magic.get(key, db.Region())
       print(key, "only ours", (a - b).area() / 1e6, "only Magic's", (b - a).area() / 1e6)
   print("labels equal:", labels(sys.argv[1]) == labels(sys.argv[2]))
