snap internal
drc off
load {{ drawing.name }} -silent
# a fixed-layout generator such as the pnp places its kit cell at the box, so the box is put in the new cell first
box 0 0 0 0

{% for item in drawing.generated.values() %}
magic::gencell sky130::{{ item.generator }} tmp {% for key, value in item.params %}{{ key }} {{ value }} {% endfor %}

set cell({{ item.key }}) [instance list celldef tmp]
select cell tmp
delete
{% endfor %}

# devices
{% for instance in drawing.instances %}
getcell $cell({{ instance.key }}) {% if instance.rotate %}{{ instance.rotate }} {% endif %}child 0 0 parent {{ "%.3f" | format(instance.x) }}um {{ "%.3f" | format(instance.y) }}um
identify {{ instance.name }}
{% endfor %}

# wiring, contacts last
{% for layer, box in drawing.paints if layer not in contacts %}
box {{ box.tcl() }}
paint {{ layer }}
{% endfor %}
{% for layer, box in drawing.paints if layer in contacts %}
box {{ box.tcl() }}
paint {{ layer }}
{% endfor %}

# ports
{% for label in drawing.labels %}
box {{ label.box.tcl() }}
label {{ label.text }} c {{ label.layer }}
{% if label.port %}
port make {{ ports.index(label.text) + 1 }}
{% endif %}
{% endfor %}

select top cell
writeall force
gds write {{ drawing.name }}.gds
lef write {{ drawing.name }}.lef
quit -noprompt
