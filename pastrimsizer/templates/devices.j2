{#- junction areas and perimeters of each finger's drain and source, as the extraction of the layout gives them
    for a finger with diffusions of its own (w x 0.29 um and 2 (w + 0.29) um), so that the schematic's nodes
    carry their junction capacitance -#}
{%- macro fet(name, d, g, s, b) -%}
{%- set dev = device(name) -%}
{%- set area = "%.4g" | format(dev.w * 0.29) -%}
{%- set perimeter = "%.4g" | format(2 * (dev.w + 0.29)) -%}
{%- for k in range(1, dev.fingers + 1) -%}
X{{ name }}_{{ k }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }}_01v8_lvt w={{ dev.w }} l={{ dev.l }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}{{ "\n" if not loop.last }}
{%- endfor -%}
{%- endmacro -%}
{#- a res_xhigh_po of 0.35 um width drawn as segments in series, named NAME_1 to NAME_n, with the joins NAME_1 to
    NAME_(n-1) between them; the body is the substrate, on VSS -#}
{%- macro res(name, a, b, body) -%}
{%- set dev = device(name) -%}
{%- for k in range(1, dev.fingers + 1) -%}
X{{ name }}_{{ k }} {{ a if loop.first else name ~ "_" ~ (k - 1) }} {{ b if loop.last else name ~ "_" ~ k }} {{ body }} sky130_fd_pr__res_xhigh_po_0p35 l={{ dev.l }}{{ "\n" if not loop.last }}
{%- endfor -%}
{%- endmacro -%}
