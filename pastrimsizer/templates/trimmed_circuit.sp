vdd vdd 0 {vdd}
{% include "standins.sp" %}
{%- if sweep == "ramp" %}
* the input as a ramp of 10 nA per 0.5 s with a corner at every 10 nA point, for the quasi-static sweep below
iin 0 in dc 0 pwl(
{%- for point in range(201) %}{{ "\n+" if point % 8 == 0 }} {{ "%g" % (point * 0.5) }} {{ "%gn" % (point * 10 - 1000) }}
{%- endfor %})
{%- else %}
iin 0 in dc 0
{%- endif %}
{% include "code_sources.sp" %}
xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron
* biasref after the neuron, so that the neuron draws the same mismatch as in a deck without biasref
{% include "bias_sources.sp" %}

{%- from "seeded.j2" import seeded %}
{%- if seeds %}
* nodesets on the bias nodes of both cells, first at their typical values and then at the run's own (seed.ctl)
{%- for node, value in seeded.items() %}
.param seed_{{ node | replace(".", "_") }} = {{ value }}
.nodeset v({{ node }})={seed_{{ node | replace(".", "_") }}}
{%- endfor %}
{%- endif %}

* KLU solves the extracted netlist about six times faster than the default solver. The bench has no shunt at its
* nodes: with a shunt of 1e-15 S at every node the nodesets failed to steer the direct iteration at about one run
* in six of a signoff run (tt, 85 C on the extracted netlists: 207 gmin steppings with the shunt, 9 without). The
* shunt kept KLU from a singular resistor mesh of extracted wiring, and the extraction is C only. Without it KLU
* can't place a nodeset on a node that no conductance touches, so each seeded node must have one
.options klu