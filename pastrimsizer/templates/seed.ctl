* seeds: the bias nodes' voltages of the operating point just found become their nodesets, and the circuit is
* reset to take them. Under the HSPICE behaviour ngspice finds every point of a DC sweep with the whole operating
* point ladder, which fails its first, direct step and falls back to gmin stepping unless nodesets lie near the
* answer; a nodeset only steers that step and is released before the last iteration, so the figures are the
* operating points' own. A reset drops the sources' altered values, which the caller sets again afterwards
op
{%- for node in seeded %}
let seedvalue = v({{ node }})
alterparam seed_{{ node | replace(".", "_") }} = $&seedvalue
{%- endfor %}
reset
