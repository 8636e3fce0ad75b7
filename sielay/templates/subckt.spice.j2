* {{ cell }}, written by sielay.build from {{ source }}; do not edit
.subckt {{ cell }} {{ ports | join(" ") }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ cell }}
