# Each edit is a find and replace in a nor2 fragment that the test writes in a temporary folder, as in
# tests/cases/liberty_faults.toml. A related_pg_pin, related_power_pin or related_ground_pin must name a
# pg_pin group of its own cell, and a leakage_power group's related_pg_pin must name its primary power pin,
# because OpenSTA sums only those groups and drops the others without a word.

[[merge]]
name = "leakage_related_pg_pin_unknown"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.000762;"""
replace = """
      related_pg_pin : "VDD";
      value : 0.000762;"""
group = 'leakage_power[3] when "A&B"'
shows = 'related_pg_pin "VDD", which is not a pg_pin of the cell'

[[merge]]
name = "leakage_related_pg_pin_signal_pin"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.002113;"""
replace = """
      related_pg_pin : "A";
      value : 0.002113;"""
group = 'leakage_power[0] when "!A&!B"'
shows = 'related_pg_pin "A", which is not a pg_pin of the cell'

[[merge]]
name = "leakage_related_pg_pin_nwell"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.000762;"""
replace = """
      related_pg_pin : "VPB";
      value : 0.000762;"""
group = 'leakage_power[3] when "A&B"'
shows = 'related_pg_pin "VPB", a pg_pin of pg_type nwell, where OpenSTA sums only groups of the primary power pin VPWR'

[[merge]]
name = "leakage_related_pg_pin_missing"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.000762;"""
replace = """
      value : 0.000762;"""
group = 'leakage_power[3] when "A&B"'
shows = "has no related_pg_pin attribute"

[[merge]]
name = "leakage_related_pg_pin_twice"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.000762;"""
replace = """
      related_pg_pin : "VPWR";
      related_pg_pin : "VGND";
      value : 0.000762;"""
group = 'leakage_power[3] when "A&B"'
shows = "has 2 related_pg_pin attribute"

[[merge]]
name = "pg_pin_renamed"
cell = "nor2"
find = 'pg_pin ("VPWR")'
replace = 'pg_pin ("VDD")'
group = "pin A"
shows = 'related_power_pin "VPWR", which is not a pg_pin of the cell'

[[merge]]
name = "pin_related_power_pin_unknown"
cell = "nor2"
find = """
      function : "!(A|B)";
      related_power_pin : "VPWR";"""
replace = """
      function : "!(A|B)";
      related_power_pin : "VDD";"""
group = "pin Y"
shows = 'related_power_pin "VDD", which is not a pg_pin of the cell'

[[merge]]
name = "pin_related_ground_pin_signal_pin"
cell = "nor2"
find = """
      related_ground_pin : "VGND";
    }
  }"""
replace = """
      related_ground_pin : "Y";
    }
  }"""
group = "pin Y"
shows = 'related_ground_pin "Y", which is not a pg_pin of the cell'

[[merge]]
name = "pin_related_power_pin_twice"
cell = "nor2"
find = """
      function : "!(A|B)";
      related_power_pin : "VPWR";"""
replace = """
      function : "!(A|B)";
      related_power_pin : "VPWR";
      related_power_pin : "VPB";"""
group = "pin Y"
shows = "has 2 related_power_pin attributes"

[[merge_accepted]]
name = "pin_without_related_pins"
cell = "nor2"
find = """
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }"""
replace = """
    }
  }"""

[[merge_accepted]]
name = "leakage_related_pg_pin_unquoted"
cell = "nor2"
find = """
      related_pg_pin : "VPWR";
      value : 0.000762;"""
replace = """
      related_pg_pin : VPWR;
      value : 0.000762;"""
