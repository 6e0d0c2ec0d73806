* biasref with its bias code ports driven from one code source, so that a DC sweep visits every code, and its
* eight legs terminated at a neuron's bias voltage, VDD/2, where branch X of a neuron holds its IBIAS node; it
* has a supply of its own, so that its current does not count in the neuron's
vddref vddref 0 {{ "dc {vdd} ac 1m" if ac_supply is defined and ac_supply else "{vdd}" }}
vbcode bcode 0 16
{%- for bit in range(5) %}
bb{{ bit }} b{{ bit }} 0 v = v(vddref)*(floor(floor(v(bcode) + 0.5)/{{ 2 ** bit }}) - 2*floor(floor(v(bcode) + 0.5)/{{ 2 ** (bit + 1) }}))
{%- endfor %}
{%- for leg in range(8) %}
vleg{{ leg }} out{{ leg }} 0 {vdd/2}
{%- endfor %}
xref vddref 0 {% for leg in range(8) %}out{{ leg }} {% endfor %}b0 b1 b2 b3 b4 biasref
