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
  default_max_transition : 10000;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  lu_table_template ("hush_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 1.5, 4, 10, 40, 150, 600, 2500, 10000");
    index_2 ("0.0005, 0.002, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template ("hush_energy") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.6, 1.5, 4, 10, 40, 150, 600, 2500, 10000");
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
      capacitance : 0.00445035;
      rise_capacitance : 0.00445;
      fall_capacitance : 0.0044507;
      max_transition : 10000;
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
          values ("0.0360151, 0.0488295, 0.072864, 0.149015, 0.335922, 0.78289",
                 "0.0494138, 0.0612118, 0.0845953, 0.160974, 0.348482, 0.795891",
                 "0.0762755, 0.0964012, 0.129238, 0.20883, 0.395114, 0.842439",
                 "0.130707, 0.160918, 0.20923, 0.328964, 0.538677, 0.981066",
                 "0.222916, 0.267768, 0.338459, 0.50689, 0.803974, 1.30865",
                 "0.431788, 0.499101, 0.606074, 0.861702, 1.29385, 2.02468",
                 "0.875621, 0.969114, 1.123, 1.4993, 2.13856, 3.18187",
                 "2.96182, 3.09086, 3.32491, 3.95508, 5.0918, 6.97923",
                 "10.5221, 10.6628, 10.939, 11.7944, 13.5699, 16.7679",
                 "41.4316, 41.5737, 41.8575, 42.7959, 45.048, 49.8256",
                 "171.937, 172.079, 172.363, 173.311, 175.672, 181.244",
                 "687.086, 687.229, 687.513, 688.461, 690.83, 696.51");
        }
        rise_transition ("hush_delay") {
          values ("0.0263254, 0.0423686, 0.0744529, 0.181358, 0.448639, 1.09008",
                 "0.031692, 0.0443795, 0.0744829, 0.18138, 0.448746, 1.09008",
                 "0.0566317, 0.0744835, 0.101358, 0.188729, 0.448627, 1.09012",
                 "0.10508, 0.128047, 0.166801, 0.270792, 0.485064, 1.09011",
                 "0.190204, 0.225306, 0.280215, 0.413524, 0.670249, 1.1871",
                 "0.387619, 0.441677, 0.527766, 0.727968, 1.06663, 1.69523",
                 "0.824013, 0.891562, 1.01395, 1.31899, 1.82048, 2.63552",
                 "3.0804, 3.10049, 3.19856, 3.64666, 4.57037, 6.08234",
                 "11.5581, 11.5483, 11.5426, 11.6901, 12.7289, 15.2602",
                 "46.288, 46.2729, 46.244, 46.1798, 46.252, 47.9951",
                 "192.935, 192.918, 192.885, 192.778, 192.562, 192.336",
                 "771.806, 771.789, 771.753, 771.642, 771.378, 770.754");
        }
        cell_fall ("hush_delay") {
          values ("0.0341279, 0.045227, 0.0660269, 0.132159, 0.294913, 0.684403",
                 "0.0424937, 0.0544242, 0.0751163, 0.141751, 0.304929, 0.694753",
                 "0.050939, 0.0707846, 0.102839, 0.179488, 0.342204, 0.731972",
                 "0.0492207, 0.0796792, 0.128624, 0.247261, 0.454433, 0.842575",
                 "0.0165616, 0.0611711, 0.131722, 0.302257, 0.597372, 1.09695",
                 "-0.118366, -0.0525891, 0.0528438, 0.307382, 0.744085, 1.47284",
                 "-0.498198, -0.406292, -0.25572, 0.113891, 0.750018, 1.80386",
                 "-2.53258, -2.40398, -2.1723, -1.55373, -0.440531, 1.42274",
                 "-10.0838, -9.94314, -9.66729, -8.81686, -7.06775, -3.93645",
                 "-40.9926, -40.8505, -40.5668, -39.6293, -37.3849, -32.6559",
                 "-171.498, -171.356, -171.071, -170.124, -167.764, -162.203",
                 "-686.651, -686.509, -686.225, -685.277, -682.908, -677.23");
        }
        fall_transition ("hush_delay") {
          values ("0.0202985, 0.03303, 0.0585078, 0.143452, 0.355735, 0.865191",
                 "0.0265557, 0.0361847, 0.058857, 0.143474, 0.355783, 0.8652",
                 "0.0516941, 0.0663325, 0.0904283, 0.156306, 0.355788, 0.865186",
                 "0.104335, 0.12696, 0.161589, 0.248955, 0.413862, 0.869026",
                 "0.195612, 0.231046, 0.284608, 0.406951, 0.624396, 1.02064",
                 "0.403838, 0.461029, 0.548823, 0.746646, 1.0608, 1.59448",
                 "0.855535, 0.932494, 1.06404, 1.37681, 1.87207, 2.63064",
                 "3.12629, 3.17876, 3.32227, 3.83171, 4.79893, 6.32177",
                 "11.6032, 11.6281, 11.692, 12.0511, 13.3407, 16.0599",
                 "46.3335, 46.3526, 46.3899, 46.5567, 47.2107, 49.9417",
                 "192.981, 192.998, 193.033, 193.154, 193.506, 194.673",
                 "771.855, 771.872, 771.906, 772.021, 772.328, 773.067");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.0387327, 0.039958, 0.0412387, 0.0425012, 0.0430615, 0.0432955",
                 "0.0383961, 0.0388967, 0.0397745, 0.0412298, 0.0424807, 0.0430348",
                 "0.0437979, 0.0430359, 0.0423105, 0.0417442, 0.0420682, 0.0426916",
                 "0.0644974, 0.0622798, 0.0593075, 0.0541449, 0.0491599, 0.0460576",
                 "0.114635, 0.111268, 0.105921, 0.0944696, 0.0801006, 0.0660159",
                 "0.25758, 0.252878, 0.244909, 0.225096, 0.19438, 0.156241",
                 "0.603639, 0.597719, 0.587301, 0.559492, 0.509506, 0.434329",
                 "2.33927, 2.33206, 2.31846, 2.27864, 2.1985, 2.05318",
                 "8.70645, 8.6988, 8.68375, 8.63587, 8.52862, 8.31402",
                 "34.7551, 34.7473, 34.7318, 34.6807, 34.5569, 34.2817",
                 "144.737, 144.73, 144.714, 144.662, 144.534, 144.23",
                 "578.877, 578.871, 578.854, 578.802, 578.675, 578.364");
        }
        fall_power ("hush_energy") {
          values ("-0.0104898, -0.00937899, -0.00824908, -0.00718943, -0.00664037, -0.00659039",
                 "-0.0115455, -0.0108, -0.00969864, -0.00820623, -0.00723793, -0.00671384",
                 "-0.00736216, -0.00789617, -0.00827443, -0.00813129, -0.00747593, -0.00696095",
                 "0.0126425, 0.0103813, 0.00722853, 0.00220469, -0.00176598, -0.00411959",
                 "0.0625181, 0.0587944, 0.0528844, 0.0402219, 0.0256475, 0.0130152",
                 "0.205262, 0.200032, 0.191198, 0.16912, 0.134732, 0.0947665",
                 "0.551248, 0.544718, 0.533168, 0.502204, 0.446351, 0.361864",
                 "2.28686, 2.27898, 2.26403, 2.22003, 2.13094, 1.96873",
                 "8.65402, 8.6457, 8.62927, 8.57686, 8.45869, 8.22069",
                 "34.7025, 34.6942, 34.6774, 34.6216, 34.4866, 34.184",
                 "144.685, 144.677, 144.66, 144.604, 144.463, 144.133",
                 "578.83, 578.82, 578.803, 578.747, 578.605, 578.269");
        }
      }
    }
  }
  cell ("hush__schmitt_inv_1") {
    area : 19.536;
    cell_leakage_power : 0.610578;
    leakage_power () {
      when : "!A";
      value : 0.59997;
    }
    leakage_power () {
      when : "A";
      value : 0.621185;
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
      capacitance : 0.0105944;
      rise_capacitance : 0.0106278;
      fall_capacitance : 0.010561;
      max_transition : 10000;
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
          values ("0.387764, 0.469347, 0.609146, 0.964735, 1.84588, 3.96324",
                 "0.410795, 0.491746, 0.625269, 0.986374, 1.86959, 3.9881",
                 "0.473331, 0.535082, 0.65365, 1.02605, 1.92112, 4.04517",
                 "0.642241, 0.70091, 0.816875, 1.19283, 2.09943, 4.23309",
                 "1.07221, 1.14578, 1.2756, 1.653, 2.56597, 4.71132",
                 "2.0361, 2.15284, 2.35989, 2.90635, 3.90071, 6.07318",
                 "3.933, 4.11053, 4.42873, 5.28153, 6.8012, 9.28528",
                 "12.1655, 12.4838, 13.0592, 14.6282, 17.5165, 22.3371",
                 "40.1223, 40.6519, 41.6202, 44.3098, 49.3749, 58.0418",
                 "150.73, 151.602, 153.2, 157.701, 166.412, 181.778",
                 "611.351, 612.743, 615.343, 622.725, 637.234, 663.505",
                 "2420.37, 2422.38, 2426.41, 2438.24, 2461.34, 2503.8");
        }
        rise_transition ("hush_delay") {
          values ("0.289231, 0.360785, 0.503773, 0.980008, 2.17179, 5.03252",
                 "0.289101, 0.360692, 0.503659, 0.980095, 2.17215, 5.03263",
                 "0.289048, 0.360668, 0.503761, 0.980799, 2.17274, 5.03292",
                 "0.292551, 0.363562, 0.506149, 0.982287, 2.17352, 5.03332",
                 "0.379188, 0.432718, 0.549015, 0.984362, 2.17421, 5.03374",
                 "0.488629, 0.579661, 0.743213, 1.1793, 2.21598, 5.03429",
                 "0.600372, 0.721487, 0.944129, 1.56506, 2.73339, 5.1859",
                 "0.758903, 0.926534, 1.24414, 2.18182, 4.08619, 7.53902",
                 "0.877591, 1.08394, 1.484, 2.71876, 5.39565, 10.6523",
                 "0.961935, 1.19296, 1.65698, 3.13369, 6.532, 13.7099",
                 "0.999372, 1.24631, 1.74808, 3.37662, 7.31301, 16.0532",
                 "1.01302, 1.26685, 1.78703, 3.49354, 7.69921, 17.4232");
        }
        cell_fall ("hush_delay") {
          values ("0.293262, 0.326572, 0.390192, 0.604881, 1.15118, 2.47126",
                 "0.316334, 0.351982, 0.4186, 0.635293, 1.18148, 2.50098",
                 "0.363652, 0.399707, 0.469413, 0.693072, 1.2437, 2.56413",
                 "0.550266, 0.588268, 0.661769, 0.893773, 1.45187, 2.7761",
                 "0.939348, 0.994353, 1.09355, 1.35919, 1.93682, 3.2731",
                 "1.81135, 1.89746, 2.05141, 2.4675, 3.22331, 4.62408",
                 "3.56054, 3.69429, 3.9338, 4.57817, 5.74541, 7.67096",
                 "11.2021, 11.4532, 11.9037, 13.1187, 15.3377, 19.0502",
                 "37.0791, 37.5253, 38.3317, 40.5299, 44.5661, 51.3309",
                 "138.994, 139.801, 141.218, 145.172, 152.598, 165.231",
                 "562.288, 563.529, 566.109, 572.982, 586.294, 609.532",
                 "2221.86, 2224.66, 2228.74, 2240.2, 2262.38, 2302.66");
        }
        fall_transition ("hush_delay") {
          values ("0.178456, 0.220485, 0.305598, 0.595069, 1.3276, 3.08888",
                 "0.178404, 0.220436, 0.305614, 0.595372, 1.32801, 3.08913",
                 "0.179498, 0.222055, 0.30811, 0.598452, 1.3301, 3.08993",
                 "0.187144, 0.226667, 0.31163, 0.601282, 1.33216, 3.09123",
                 "0.247653, 0.292235, 0.370571, 0.62162, 1.33348, 3.09227",
                 "0.311485, 0.373436, 0.487589, 0.809744, 1.44705, 3.09481",
                 "0.372201, 0.451385, 0.60043, 1.03397, 1.89204, 3.45",
                 "0.448955, 0.551979, 0.750664, 1.3597, 2.66171, 5.14532",
                 "0.50178, 0.620659, 0.855687, 1.60281, 3.30064, 6.8127",
                 "0.537191, 0.670376, 0.930907, 1.77601, 3.79166, 8.21788",
                 "0.550968, 0.685948, 0.960243, 1.87645, 4.09851, 9.2124",
                 "0.557895, 0.699426, 0.976523, 1.92076, 4.24304, 9.71527");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.114806, 0.120899, 0.128515, 0.133838, 0.144523, 0.169702",
                 "0.11624, 0.122246, 0.128909, 0.134714, 0.145612, 0.170765",
                 "0.117984, 0.120222, 0.123916, 0.131531, 0.144131, 0.17023",
                 "0.119996, 0.121898, 0.125199, 0.133957, 0.148886, 0.176784",
                 "0.14246, 0.144637, 0.148359, 0.157796, 0.174402, 0.20463",
                 "0.20101, 0.205024, 0.211829, 0.228221, 0.253249, 0.289525",
                 "0.318486, 0.325304, 0.337243, 0.367521, 0.415849, 0.480982",
                 "0.848961, 0.86198, 0.885321, 0.94772, 1.05752, 1.22573",
                 "2.69399, 2.71655, 2.75744, 2.86936, 3.07543, 3.41619",
                 "10.0644, 10.1037, 10.1744, 10.3706, 10.7412, 11.3783",
                 "40.8667, 40.9319, 41.053, 41.3919, 42.0413, 43.1835",
                 "161.98, 162.077, 162.272, 162.839, 163.922, 165.862");
        }
        fall_power ("hush_energy") {
          values ("-0.00137102, -0.00065173, 0.000123766, 0.00210336, 0.00700737, 0.018769",
                 "0.00114256, 0.00257556, 0.0040286, 0.00620314, 0.0106648, 0.0222484",
                 "2.62462e-05, 0.00116473, 0.00270128, 0.00569913, 0.0111121, 0.0229917",
                 "0.0106863, 0.012491, 0.0152445, 0.0206806, 0.0279471, 0.0408055",
                 "0.0440834, 0.046559, 0.0508586, 0.0610837, 0.0738144, 0.0899418",
                 "0.128649, 0.133146, 0.140691, 0.159008, 0.187094, 0.220172",
                 "0.3043, 0.312545, 0.326722, 0.361663, 0.415843, 0.488004",
                 "1.09609, 1.11386, 1.1451, 1.22539, 1.35928, 1.55471",
                 "3.82447, 3.85846, 3.91915, 4.08048, 4.3625, 4.79883",
                 "14.6552, 14.7198, 14.8319, 15.1404, 15.7042, 16.6242",
                 "59.7854, 59.8871, 60.0989, 60.657, 61.7192, 63.5276",
                 "236.951, 237.188, 237.53, 238.484, 240.309, 243.573");
        }
      }
    }
  }
  cell ("hush__schmitt_buf_1") {
    area : 21.4896;
    cell_leakage_power : 4.89469;
    leakage_power () {
      when : "!A";
      value : 4.45536;
    }
    leakage_power () {
      when : "A";
      value : 5.33402;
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
      capacitance : 0.00760941;
      rise_capacitance : 0.00763594;
      fall_capacitance : 0.00758288;
      max_transition : 10000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("hush_delay") {
          values ("0.287917, 0.318257, 0.368673, 0.511784, 0.848884, 1.6512",
                 "0.302922, 0.333251, 0.383698, 0.526918, 0.864121, 1.66632",
                 "0.36997, 0.400325, 0.450787, 0.593878, 0.930774, 1.73317",
                 "0.571721, 0.601757, 0.651997, 0.794535, 1.13153, 1.93431",
                 "0.948652, 0.980503, 1.03279, 1.17815, 1.51654, 2.31939",
                 "1.77956, 1.81265, 1.86714, 2.01462, 2.35322, 3.15938",
                 "3.47686, 3.51103, 3.56719, 3.71682, 4.05491, 4.85903",
                 "10.9718, 11.0071, 11.065, 11.2173, 11.5554, 12.3582",
                 "36.5654, 36.6017, 36.6604, 36.8144, 37.1526, 37.9548",
                 "137.895, 137.931, 137.991, 138.146, 138.485, 139.288",
                 "559.929, 559.953, 560.013, 560.168, 560.507, 561.313",
                 "2216.97, 2217.05, 2217.11, 2217.26, 2217.61, 2218.38");
        }
        rise_transition ("hush_delay") {
          values ("0.0664687, 0.0954932, 0.148664, 0.329537, 0.804246, 1.95617",
                 "0.0665631, 0.0956082, 0.148777, 0.329635, 0.804287, 1.95617",
                 "0.0671822, 0.096044, 0.149112, 0.329842, 0.804305, 1.95624",
                 "0.0688094, 0.0971255, 0.150282, 0.33019, 0.804395, 1.95629",
                 "0.0761641, 0.104916, 0.157786, 0.336271, 0.806296, 1.95622",
                 "0.0814129, 0.111772, 0.166167, 0.341031, 0.809466, 1.96081",
                 "0.0867265, 0.118262, 0.172812, 0.34581, 0.80974, 1.96043",
                 "0.092218, 0.124929, 0.179861, 0.351571, 0.811254, 1.95927",
                 "0.0974684, 0.129382, 0.184521, 0.356863, 0.812789, 1.95955",
                 "0.0991257, 0.130301, 0.186633, 0.359723, 0.81633, 1.962",
                 "0.0986895, 0.131653, 0.187731, 0.358887, 0.815456, 1.97018",
                 "0.100579, 0.13184, 0.188056, 0.359058, 0.817654, 1.97192");
        }
        cell_fall ("hush_delay") {
          values ("0.48819, 0.520818, 0.572944, 0.704665, 0.965588, 1.54248",
                 "0.490331, 0.522836, 0.574912, 0.706896, 0.967875, 1.54479",
                 "0.530642, 0.562934, 0.614707, 0.746113, 1.00657, 1.58334",
                 "0.727904, 0.760061, 0.811868, 0.942887, 1.20333, 1.78012",
                 "1.17129, 1.20478, 1.25778, 1.39061, 1.65207, 2.22924",
                 "2.12586, 2.16251, 2.21946, 2.36141, 2.6339, 3.21915",
                 "4.0388, 4.07842, 4.13931, 4.28821, 4.56813, 5.15413",
                 "12.4473, 12.4901, 12.5555, 12.7122, 13.001, 13.5904",
                 "41.1633, 41.2075, 41.2754, 41.4359, 41.7292, 42.3206",
                 "155.057, 155.102, 155.173, 155.331, 155.627, 156.22",
                 "629.958, 630.003, 630.072, 630.234, 630.531, 631.125",
                 "2496.21, 2496.25, 2496.32, 2496.44, 2496.71, 2497.3");
        }
        fall_transition ("hush_delay") {
          values ("0.0778522, 0.102072, 0.143548, 0.262694, 0.552602, 1.2838",
                 "0.0778866, 0.10209, 0.14359, 0.262726, 0.552726, 1.28383",
                 "0.0783147, 0.102488, 0.143932, 0.26305, 0.55281, 1.28399",
                 "0.0803133, 0.103498, 0.144571, 0.263333, 0.552826, 1.28397",
                 "0.0881434, 0.111253, 0.152632, 0.268784, 0.554824, 1.28428",
                 "0.108032, 0.132908, 0.174327, 0.293044, 0.575674, 1.29724",
                 "0.126589, 0.153343, 0.19556, 0.313663, 0.59099, 1.30248",
                 "0.148739, 0.177641, 0.221648, 0.340116, 0.612232, 1.31035",
                 "0.165285, 0.194255, 0.238479, 0.357189, 0.626484, 1.31678",
                 "0.171773, 0.201143, 0.246127, 0.366312, 0.636855, 1.32366",
                 "0.177155, 0.204311, 0.250463, 0.37157, 0.638837, 1.32771",
                 "0.175843, 0.204051, 0.250293, 0.370886, 0.640929, 1.32762");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.0571144, 0.057221, 0.0577292, 0.0593392, 0.060479, 0.0612346",
                 "0.0578156, 0.0579252, 0.0584532, 0.0598461, 0.0613205, 0.0621685",
                 "0.0700256, 0.07016, 0.0706533, 0.0719706, 0.0734117, 0.0741079",
                 "0.115603, 0.115562, 0.115875, 0.117073, 0.11844, 0.119367",
                 "0.206093, 0.205763, 0.205732, 0.206372, 0.207557, 0.208514",
                 "0.417351, 0.416721, 0.416364, 0.416457, 0.417311, 0.418281",
                 "0.866633, 0.865844, 0.865184, 0.864818, 0.865352, 0.866217",
                 "2.92045, 2.91942, 2.9185, 2.91766, 2.91776, 2.91845",
                 "10.0777, 10.0766, 10.0756, 10.0743, 10.0742, 10.0748",
                 "38.6778, 38.6767, 38.6753, 38.674, 38.673, 38.674",
                 "158.245, 158.241, 158.239, 158.238, 158.238, 158.238",
                 "628.377, 628.384, 628.384, 628.381, 628.386, 628.376");
        }
        fall_power ("hush_energy") {
          values ("0.146144, 0.1454, 0.145114, 0.145718, 0.146654, 0.147172",
                 "0.142642, 0.141885, 0.14159, 0.142096, 0.143223, 0.143742",
                 "0.139805, 0.138842, 0.138412, 0.138939, 0.139634, 0.140106",
                 "0.158145, 0.157194, 0.156671, 0.156937, 0.157672, 0.15819",
                 "0.206243, 0.204935, 0.203917, 0.203483, 0.203933, 0.204521",
                 "0.314992, 0.312895, 0.310889, 0.309027, 0.308542, 0.3088",
                 "0.541012, 0.538322, 0.535438, 0.532263, 0.530712, 0.530438",
                 "1.58171, 1.57839, 1.57447, 1.56966, 1.56662, 1.56541",
                 "5.25782, 5.25413, 5.24964, 5.2438, 5.23967, 5.23763",
                 "20.0554, 20.0515, 20.0467, 20.0401, 20.0354, 20.0326",
                 "82.1056, 82.1017, 82.0967, 82.0901, 82.0852, 82.0819",
                 "326.425, 326.42, 326.415, 326.406, 326.398, 326.395");
        }
      }
    }
  }
}
