/* Written by .venv/bin/python -m hush.characterise from the netlists of signoff extract,
   with cells/characterisation.toml. Do not edit. */
library ("hush__tt_025C_3v30") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions ("tt_025C_3v30") {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_3v30";
  voltage_map ("VPWR", 3.3);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 3.3);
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
    cell_leakage_power : -0.000148839;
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
    cell_leakage_power : 5.93461;
    leakage_power () {
      when : "!A";
      value : 11.8379;
    }
    leakage_power () {
      when : "A";
      value : 0.0313707;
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
      capacitance : 0.00445321;
      rise_capacitance : 0.00444955;
      fall_capacitance : 0.00445688;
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
          values ("0.0360162, 0.0488277, 0.072863, 0.148889, 0.335524, 0.782258",
                 "0.0494141, 0.0612019, 0.0846005, 0.160983, 0.348228, 0.795507",
                 "0.0762108, 0.0964014, 0.129207, 0.208825, 0.395101, 0.84243",
                 "0.130707, 0.160918, 0.20923, 0.328965, 0.538677, 0.981066",
                 "0.222916, 0.267768, 0.338459, 0.50689, 0.803974, 1.30865",
                 "0.431801, 0.499103, 0.606076, 0.861706, 1.29385, 2.02468",
                 "0.875622, 0.969115, 1.123, 1.4993, 2.13856, 3.18187");
        }
        rise_transition ("hush_delay") {
          values ("0.0263243, 0.0423652, 0.0744561, 0.181383, 0.448649, 1.09005",
                 "0.0316844, 0.0443731, 0.0744909, 0.181374, 0.448704, 1.09006",
                 "0.0565968, 0.0744836, 0.101564, 0.188643, 0.448734, 1.09012",
                 "0.10508, 0.128396, 0.167334, 0.270792, 0.485064, 1.09011",
                 "0.190205, 0.225307, 0.280216, 0.413524, 0.670249, 1.1871",
                 "0.387623, 0.44168, 0.527768, 0.727972, 1.06663, 1.69523",
                 "0.824013, 0.891563, 1.01395, 1.31899, 1.82048, 2.63552");
        }
        cell_fall ("hush_delay") {
          values ("0.0341285, 0.0452292, 0.0660276, 0.132087, 0.294696, 0.684054",
                 "0.0424965, 0.0544245, 0.0751147, 0.141748, 0.304825, 0.694534",
                 "0.0509894, 0.070779, 0.102859, 0.179498, 0.342202, 0.731979",
                 "0.049221, 0.0796794, 0.128624, 0.247261, 0.454433, 0.842575",
                 "0.0165619, 0.0611713, 0.131722, 0.302257, 0.597372, 1.09695",
                 "-0.118366, -0.0525887, 0.0528442, 0.307383, 0.744085, 1.47284",
                 "-0.498197, -0.406291, -0.255719, 0.113892, 0.750018, 1.80386");
        }
        fall_transition ("hush_delay") {
          values ("0.0203005, 0.0330183, 0.058508, 0.14345, 0.355766, 0.865161",
                 "0.0265616, 0.0361616, 0.0588373, 0.143488, 0.355732, 0.865163",
                 "0.0518706, 0.0663847, 0.0901669, 0.156124, 0.355863, 0.865151",
                 "0.104417, 0.127093, 0.161929, 0.24907, 0.413862, 0.869026",
                 "0.195612, 0.231046, 0.284608, 0.406951, 0.624396, 1.02064",
                 "0.403838, 0.46103, 0.548823, 0.746646, 1.0608, 1.59448",
                 "0.855536, 0.932495, 1.06404, 1.37681, 1.87207, 2.63064");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.0387354, 0.0399702, 0.0412948, 0.0424495, 0.0425336, 0.0433981",
                 "0.0384001, 0.038908, 0.0397755, 0.0411932, 0.0420749, 0.0427777",
                 "0.0438293, 0.0431026, 0.042334, 0.0416951, 0.0420815, 0.042649",
                 "0.0644777, 0.0623419, 0.0593703, 0.0541345, 0.0491699, 0.0460678",
                 "0.114641, 0.111265, 0.10593, 0.0944687, 0.0801008, 0.0660229",
                 "0.257589, 0.252884, 0.244915, 0.225106, 0.194386, 0.156248",
                 "0.603649, 0.597725, 0.587311, 0.559502, 0.509516, 0.434339");
        }
        fall_power ("hush_energy") {
          values ("-0.0105008, -0.00936638, -0.0082533, -0.00732869, -0.00658188, -0.00650721",
                 "-0.0115754, -0.0107987, -0.00971428, -0.00813264, -0.00727524, -0.00687892",
                 "-0.00736299, -0.00790772, -0.00828871, -0.0081203, -0.00747133, -0.00694968",
                 "0.0126306, 0.0103487, 0.00721145, 0.00219709, -0.00177559, -0.00412878",
                 "0.0625089, 0.0587848, 0.0528748, 0.0402124, 0.0256381, 0.0130061",
                 "0.205253, 0.200023, 0.191188, 0.169111, 0.134723, 0.0947572",
                 "0.551238, 0.544711, 0.533158, 0.502194, 0.446341, 0.361855");
        }
      }
    }
  }
}
