{% set seeded = {"xdut.ng": 0.40, "xdut.pg": 0.64, "xdut.y": 0.5, "xdut.vb1": 0.25, "xdut.vb2": 0.76, "xdut.sa": 0.21,
                  "xdut.sb": 0.21, "xdut.da1": 0.71, "xdut.da2": 0.71, "xdut.da3": 0.35, "xdut.db1": 0.65,
                  "xdut.db2": 0.65, "xdut.db3": 0.35, "xdut.db4": 0.14, "ib": 0.5, "mid": 0.5,
                  "xref.nb": 0.38, "xref.pb": 0.47, "xref.nr": 0.06, "xref.o": 0.48, "xref.c": 0.37,
                  "xref.da": 0.55, "xref.t": 0.13, "xref.vg": 0.97, "xref.vk": 0.72, "xref.s": 0.48,
                  "xref.sx": 0.25} %}
