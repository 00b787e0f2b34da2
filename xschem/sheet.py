# ------------------------------------------------------------------------------
# sheet.py
# Writer of generated xschem schematics
# ------------------------------------------------------------------------------

FET = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
L={length}
W={width}
nf={fingers}
mult={multiple}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""

# bias units of one-finger devices with no drain and source squares
UNIT_FET = ("C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 mult=1 "
            "ad=\"'W * 0.29'\" pd=\"'2*(W + 0.29)'\" as=\"'W * 0.29'\" ps=\"'2*(W + 0.29)'\" "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")

MIM = ("C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
       "W={width} L={length} MF=1 spiceprefix=X}}")


class Sheet:
    """An xschem schematic whose nets are joined by pin labels alone."""

    def __init__(self, name, description):
        rule = "* " + "-" * 78
        self.lines = [f"v {{xschem version=3.4.5 file_version=1.2\n{rule}\n* {name}\n"
                      f"* {description}\n{rule}\n}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.pins = 0
        self.devices = 0

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, model, x, y, drain, gate, source, bulk, width, length, note="", name=None, form=FET,
            fingers=1, multiple=1):
        self.devices += 1
        name = name or f"M{self.devices}"
        self.lines.append(form.format(model=model, x=x, y=y, name=name, width=width, length=length,
                                      fingers=fingers, multiple=multiple))

        # the nfet symbol has its drain on top, the pfet its source
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, bulk, 1)
        if note:
            self.text(x + 90, y - 20, note, 0.15)

    def mim(self, name, x, y, top, bottom, width, length):
        self.lines.append(MIM.format(name=name, x=x, y=y, width=width, length=length))
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")
