set num_threads=1
set runtemp = $temp
option temp=27
{% if seeds %}{% with seeded = seeded.keys() %}{% include "seed.ctl" %}{% endwith %}{% endif %}
option temp=$runtemp
{% include "bias_search.ctl" %}
set biascode = "$&chosen"
{% include "centre_search.ctl" %}
set centrecode = "$&chosen"
{% if seeds %}{% with seeded = seeded.keys() %}{% include "seed.ctl" %}{% endwith %}{% endif %}
alter vbcode dc = $biascode
alter vcode dc = $centrecode
alter iin dc = 0