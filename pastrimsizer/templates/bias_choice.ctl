{% include "worst_leg.ctl" %}
let codes = floor(v(bcode) + 0.5)
let devs = worst
{% with count = 32 %}{% include "choose_code.ctl" %}{% endwith %}