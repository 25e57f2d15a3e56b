from .vectors import de_bruijn

NAME = "plaq_rom16"
WORDS = 16
BITS = 4


def model(table, name=NAME):
    """The slice's Verilog model: the address register samples at the pc0 rise, the predecoders, decoders and
    wordline drivers pass the address on at the rises of pc1, pc2 and pc3, and the bitline stages hold the
    word at the next pc0 rise, three-state while pc0 is low. An illegal address rail pair reads as x."""
    address = [f"A{bit}" for bit in range(BITS)]
    data = [f"D{bit}" for bit in range(BITS)]
    ports = address + [f"{pin}_N" for pin in address] + data + [f"{pin}_N" for pin in data] + [f"pc{k}" for k in range(4)] + ["VGND", "VPWR"]
    legal = " & ".join(f"({pin} ^ {pin}_N)" for pin in address)
    words = "\n".join(f"      4'h{number:X}: word = 4'h{value:X};" for number, value in enumerate(table))
    lines = [
        f"module {name} ({', '.join(ports)});",
        f"  input {', '.join(address)}, {', '.join(f'{pin}_N' for pin in address)};",
        "  input pc0, pc1, pc2, pc3;",
        f"  output {', '.join(data)}, {', '.join(f'{pin}_N' for pin in data)};",
        "  inout VGND, VPWR;",
        "",
        "  reg [3:0] registered, predecoded, decoded, selected, held;",
        "",
        "  function [3:0] word;",
        "    input [3:0] number;",
        "    case (number)",
        words,
        "      default: word = 4'bxxxx;",
        "    endcase",
        "  endfunction",
        "",
        "  always @(posedge pc0) begin",
        "    held = selected;",
        f"    registered = ({legal}) ? {{{', '.join(reversed(address))}}} : 4'bxxxx;",
        "  end",
        "",
        "  always @(posedge pc1)",
        "    predecoded = registered;",
        "",
        "  always @(posedge pc2)",
        "    decoded = predecoded;",
        "",
        "  always @(posedge pc3)",
        "    selected = word(decoded);",
        "",
    ]
    for bit in range(BITS):
        lines += [f"  bufif1 (D{bit}, held[{bit}], pc0);", f"  notif1 (D{bit}_N, held[{bit}], pc0);"]
    return "\n".join([f"// {name}: written by plaq.views.verilog from its table", "`timescale 1ns/1ps", "", *lines, "endmodule", ""])


def every_pair(words=WORDS):
    """Every word after every word, starting and ending at 0."""
    return de_bruijn(list(range(words)))


def every_word(words=WORDS):
    """Each word once, each after the word before it, starting and ending at 0."""
    return list(range(words)) + [0]
