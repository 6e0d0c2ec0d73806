{% set step_input = "0 -1u 1u -1u 1.001u 1u 4u 1u 4.001u -1u 7u -1u" %}
