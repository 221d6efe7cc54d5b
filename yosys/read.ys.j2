# EVERY PER-CELL LIBRARY ALONE
{% for path in libraries %}
read_liberty -lib {{ path }}
{% endfor %}
