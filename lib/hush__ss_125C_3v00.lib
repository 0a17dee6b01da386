/* Written by .venv/bin/python -m hush.characterise from the netlists of signoff extract,
   with cells/characterisation.toml. Do not edit. */
library ("hush__ss_125C_3v00") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions ("ss_125C_3v00") {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : "ss_125C_3v00";
  voltage_map ("VPWR", 3);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 3);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 10;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  lu_table_template ("hush_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 1.5, 4, 10");
    index_2 ("0.0005, 0.002, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template ("hush_energy") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 1.5, 4, 10");
    index_2 ("0.0005, 0.002, 0.005, 0.015, 0.04, 0.1");
  }
  cell ("hush__tap_1") {
    area : 3.9072;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
  cell ("hush__fill_1") {
    area : 1.9536;
    cell_leakage_power : 0;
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
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
  }
  cell ("hush__conb_1") {
    area : 9.768;
    cell_leakage_power : 0.000160028;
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
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pin ("HI") {
      direction : output;
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("LO") {
      direction : output;
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("hush__inv_1") {
    area : 5.8608;
    cell_leakage_power : 220.292;
    leakage_power () {
      when : "!A";
      value : 429.309;
    }
    leakage_power () {
      when : "A";
      value : 11.2753;
    }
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
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00438407;
      rise_capacitance : 0.0043828;
      fall_capacitance : 0.00438533;
      max_transition : 10;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hush_delay") {
          values ("0.0482008, 0.0664645, 0.0991319, 0.2029, 0.458851, 1.07214",
                 "0.0611255, 0.0778114, 0.110389, 0.21509, 0.471766, 1.0856",
                 "0.0918283, 0.117435, 0.157589, 0.261574, 0.518454, 1.13283",
                 "0.141576, 0.179845, 0.241249, 0.392825, 0.658603, 1.2702",
                 "0.217728, 0.27351, 0.36202, 0.576077, 0.952966, 1.59068",
                 "0.368734, 0.452389, 0.585813, 0.90631, 1.45487, 2.38612",
                 "0.654742, 0.772913, 0.965938, 1.43669, 2.23926, 3.56337");
        }
        rise_transition ("hush_delay") {
          values ("0.0380505, 0.0604264, 0.105195, 0.25442, 0.627453, 1.52262",
                 "0.0394293, 0.0604544, 0.105226, 0.254403, 0.627466, 1.52262",
                 "0.0717556, 0.0931551, 0.124636, 0.255972, 0.627473, 1.52261",
                 "0.125623, 0.155194, 0.206301, 0.332383, 0.644911, 1.52258",
                 "0.223887, 0.266823, 0.335104, 0.507943, 0.824835, 1.57327",
                 "0.446002, 0.513791, 0.619785, 0.867416, 1.30495, 2.08675",
                 "0.918007, 1.01169, 1.16926, 1.54739, 2.1673, 3.219");
        }
        cell_fall ("hush_delay") {
          values ("0.0482756, 0.0639665, 0.0933809, 0.187342, 0.419338, 0.975289",
                 "0.057738, 0.0731905, 0.102946, 0.197957, 0.430595, 0.986936",
                 "0.0774189, 0.102055, 0.141078, 0.238202, 0.471342, 1.02817",
                 "0.0954265, 0.133322, 0.193559, 0.341114, 0.593702, 1.14823",
                 "0.0996788, 0.154665, 0.242331, 0.453668, 0.821351, 1.42916",
                 "0.0535372, 0.135585, 0.266786, 0.583612, 1.12608, 2.03481",
                 "-0.132304, -0.0154548, 0.174021, 0.636128, 1.42915, 2.73912");
        }
        fall_transition ("hush_delay") {
          values ("0.0310117, 0.0498653, 0.0876093, 0.213446, 0.528079, 1.28297",
                 "0.0327172, 0.0499033, 0.0876396, 0.213474, 0.52805, 1.28298",
                 "0.0627299, 0.0813533, 0.109604, 0.21691, 0.528134, 1.28295",
                 "0.121735, 0.14901, 0.193252, 0.304871, 0.555399, 1.28297",
                 "0.225399, 0.267547, 0.331882, 0.48485, 0.763958, 1.36209",
                 "0.457016, 0.526204, 0.632074, 0.869573, 1.26021, 1.94844",
                 "0.941833, 1.04188, 1.20542, 1.58445, 2.18, 3.12141");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.0324051, 0.0337574, 0.0347019, 0.0353568, 0.0352586, 0.0358637",
                 "0.0318696, 0.0325649, 0.0334662, 0.0345557, 0.0350635, 0.0354887",
                 "0.0339161, 0.0336892, 0.0336047, 0.0340276, 0.0347934, 0.0353086",
                 "0.0443243, 0.0430264, 0.041321, 0.0387022, 0.0369441, 0.0362113",
                 "0.0711262, 0.0687303, 0.0651154, 0.057973, 0.0501135, 0.0437586",
                 "0.148939, 0.145328, 0.139394, 0.125443, 0.105744, 0.0838938",
                 "0.338524, 0.333814, 0.325675, 0.304638, 0.269155, 0.220528");
        }
        fall_power ("hush_energy") {
          values ("-0.00744361, -0.00658102, -0.0058016, -0.00520498, -0.00474918, -0.004682",
                 "-0.00882354, -0.008011, -0.00700529, -0.00580375, -0.00520188, -0.00494654",
                 "-0.00762502, -0.0076586, -0.00739653, -0.00653387, -0.00565099, -0.00513558",
                 "0.00228336, 0.00102096, -0.000581357, -0.00274387, -0.00395981, -0.00442124",
                 "0.028961, 0.0265028, 0.0227541, 0.0154598, 0.00800747, 0.00235355",
                 "0.106743, 0.103065, 0.0969593, 0.0823471, 0.0616797, 0.0399594",
                 "0.296389, 0.291639, 0.283354, 0.261644, 0.224311, 0.172883");
        }
      }
    }
  }
}
