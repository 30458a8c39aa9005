{#- Sources of a cell's ports at their levels in a mode -#}
{%- macro level(value) -%}
{%- if value == "0" -%}0
{%- elif value == "data" -%}{data*vdd}
{%- elif value == "notdata" -%}{(1 - data)*vdd}
{%- else -%}{vdd}
{%- endif -%}
{%- endmacro -%}

{%- macro instance(name, suffix="", ground="0") -%}
{{ name }} {% for port in cell.ports %}{% if port == cell.ground %}{{ ground }}{% else %}{{ port | lower }}{{ suffix }}{% endif %} {% endfor %}{{ cell.name }}
{%- endmacro -%}

{%- macro source(port, value, suffix="") -%}
{%- if port == cell.supply -%}
vsupply{{ suffix }} {{ port | lower }}{{ suffix }} 0 {vdd}
{%- else -%}
v{{ port | lower }}{{ suffix }} {{ port | lower }}{{ suffix }} 0 {{ level(value) }}
{%- endif -%}
{%- endmacro -%}

{%- macro sources(mode, suffix="", skip=()) -%}
{{ source(cell.supply, "vdd", suffix) }}
{%- for port in cell.driven if port not in skip %}
{{ source(port, cell.control[mode][port], suffix) }}
{%- endfor -%}
{%- endmacro -%}
