"""Draw a GDS as a PNG in the kit's layer colours: doc/bgr_core_layout.png.

    python3 layout/bgr_core_png.py IN.gds OUT.png [HEIGHT]

make layout-png runs it on build/layout/bgr_core.gds. Texts are left out;
the PNG says in a text chunk which script drew it from which file.
"""

import os
import struct
import sys
import zlib

import klayout.lay as lay


def with_comment(path, text):
    """Put a tEXt chunk after the PNG's header chunk."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        sys.exit(f"bgr_core_png: {path} is no PNG")
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    source, target = argv[1:3]
    height = int(argv[3]) if len(argv) > 3 else 1000
    if not os.path.isfile(source):
        sys.exit(f"bgr_core_png: no file {source}")
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(source, False)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(props):
        sys.exit(f"bgr_core_png: no layer properties {props}")
    view.load_layer_props(props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    width = max(1, round(height * box.width() / box.height()))
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
    with_comment(target, f"Drawn by layout/bgr_core_png.py from {source}")
    print(f"bgr_core_png: wrote {target} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv)
