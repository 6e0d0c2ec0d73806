* the worst leg of each point of the last analysis: the greatest of |I - 1 uA| over the eight legs, in uA, where a
* leg's current is what it sinks from its termination
let worst = abs(-1e6*i(vleg0) - 1)
{%- for leg in range(1, 8) %}
let legdev = abs(-1e6*i(vleg{{ leg }}) - 1)
let worst = worst + (legdev - worst)*(legdev gt worst)
{%- endfor %}
