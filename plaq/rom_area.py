import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .rom import SBOX

KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
AREA = re.compile(r"Chip area for (?:top )?module '\\?(\w+)':\s*([0-9.]+)")


class AreaError(RuntimeError):
    pass


def verilog(table):
    """The table as a case statement, alone and between an address register and an output register."""
    if len(table) != 16 or any(not 0 <= word <= 15 for word in table):
        raise AreaError(f"a table of 16 words of 4 bits is needed, not {table}")
    cases = "\n".join(f"      4'h{address:X}: y = 4'h{word:X};" for address, word in enumerate(table))
    return f"""module rom_table (input [3:0] a, output reg [3:0] y);
  always @(*)
    case (a)
{cases}
    endcase
endmodule

module rom_registered (input clk, input [3:0] a, output reg [3:0] q);
  reg [3:0] held;
  wire [3:0] y;
  rom_table table_ (.a(held), .y(y));
  always @(posedge clk) begin
    held <= a;
    q <= y;
  end
endmodule
"""


def script(source, top, library):
    """The Yosys commands, which the report quotes."""
    # the kit's power-gating cells are left out, as a digital flow leaves them out
    return (f"read_verilog {source}; synth -top {top} -flatten; dfflibmap -liberty {library}; "
            f"abc -liberty {library} -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean")


def synthesise(table, library, executable="yosys"):
    """Chip area in um2 of the table alone and with its registers, as Yosys maps them to the kit's cells."""
    if shutil.which(executable) is None:
        raise AreaError(f"{executable} is not on PATH")
    if not Path(library).is_file():
        raise AreaError(f"{library} is missing")
    areas = {}
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "rom.v"
        source.write_text(verilog(table))
        for top in ("rom_table", "rom_registered"):
            run = subprocess.run([executable, "-q", "-p", script(source, top, library) + f"; tee -q -o {folder}/{top}.txt stat -liberty {library}"],
                                 capture_output=True, text=True, timeout=600)
            if run.returncode != 0:
                raise AreaError(f"{executable} failed on {top}: {(run.stderr or run.stdout).strip()[-400:]}")
            found = AREA.findall((Path(folder) / f"{top}.txt").read_text())
            if len(found) != 1 or found[0][0] != top:
                raise AreaError(f"{executable} printed no chip area for {top}")
            areas[top] = float(found[0][1])
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.rom_area",
                                     description="the area of a ROM table synthesised by Yosys to sky130_fd_sc_hd, as a reference")
    parser.add_argument("--table", nargs=16, type=lambda text: int(text, 16), help="16 words in hex (default: the PRESENT S-box)")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    options = parser.parse_args(argv)
    root = options.pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        print("plaq.rom_area: error: PDK_ROOT is not set", file=sys.stderr)
        return 2
    table = options.table or list(SBOX)
    try:
        areas = synthesise(table, Path(root) / KIT_LIB)
    except (AreaError, subprocess.TimeoutExpired) as error:
        print(f"plaq.rom_area: error: {error}", file=sys.stderr)
        return 2
    for top, area in areas.items():
        print(f"{top}: {area:.3f} um2 by yosys -p \"{script('rom.v', top, '$PDK_ROOT/' + str(KIT_LIB))}; stat -liberty ...\"")
    return 0


if __name__ == "__main__":
    sys.exit(main())
