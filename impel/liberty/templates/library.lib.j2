library ("{{ library_name }}") {
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit.text }}";
    voltage_unit : "{{ header.voltage_unit.text }}";
    current_unit : "{{ header.current_unit.text }}";
    leakage_power_unit : "{{ header.leakage_power_unit.text }}";
    pulling_resistance_unit : "{{ header.pulling_resistance_unit.text }}";
    capacitive_load_unit ({{ header.capacitive_load_unit.value | number }}, "{{ header.capacitive_load_unit.unit }}");
{% for name in thresholds %}
    {{ name }} : {{ header[name] | number }};
{% endfor %}
    slew_derate_from_library : {{ header.slew_derate_from_library | number }};
    nom_process : {{ header.nom_process | number }};
    nom_voltage : {{ header.nom_voltage | number }};
    nom_temperature : {{ header.nom_temperature | number }};
    operating_conditions ("{{ conditions.name }}") {
        process : {{ conditions.process | number }};
        voltage : {{ conditions.voltage | number }};
        temperature : {{ conditions.temperature | number }};
        tree_type : "{{ conditions.tree_type }}";
    }
    default_operating_conditions : "{{ conditions.name }}";
{% for name, value in header.voltage_map.items() %}
    voltage_map ("{{ name }}", {{ value | number }});
{% endfor %}

{% for template in templates %}
    lu_table_template ("{{ template.name }}") {
        variable_1 : {{ template.variable_1 }};
        variable_2 : {{ template.variable_2 }};
        index_1 ("{{ template.index_1 | numbers }}");
        index_2 ("{{ template.index_2 | numbers }}");
    }
{% endfor %}
{% for waveform in waveforms %}
    normalized_driver_waveform ("{{ waveform.template }}") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1 ("{{ waveform.index_1 | numbers }}");
        index_2 ("{{ waveform.index_2 | numbers }}");
        values ({{ waveform.rows | rows(16) }});
    }
{% endfor %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ cell.area | number }};
        driver_waveform_rise : "{{ cell.waveform_rise }}";
        driver_waveform_fall : "{{ cell.waveform_fall }}";
{% if cell.cell_leakage_power is not none %}
        cell_leakage_power : {{ cell.cell_leakage_power | number }};
{% endif %}
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
{% for leakage in cell.leakage %}
        leakage_power () {
            when : "{{ leakage.when }}";
            value : {{ leakage.value | number }};
        }
{% endfor %}
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : {{ pin.capacitance | number }};
            rise_capacitance : {{ pin.rise_capacitance | number }};
            fall_capacitance : {{ pin.fall_capacitance | number }};
            max_transition : {{ cell.max_transition | number }};
        }
{% endfor %}
        pin ("{{ cell.output.name }}") {
            direction : output;
            function : "{{ cell.output.function }}";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : {{ cell.max_capacitance | number }};
{% for timing in cell.timing %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : {{ timing.timing_sense }};
                timing_type : {{ timing.timing_type }};
{% if timing.when %}
                when : "{{ timing.when }}";
{% endif %}
{% if timing.sdf_cond %}
                sdf_cond : "{{ timing.sdf_cond }}";
{% endif %}
{% for table in timing.tables %}
                {{ table.kind }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 | numbers }}");
                    index_2 ("{{ table.index_2 | numbers }}");
                    values ({{ table.rows | rows(28) }});
                }
{% endfor %}
            }
{% endfor %}
        }
    }
{% endfor %}
}
