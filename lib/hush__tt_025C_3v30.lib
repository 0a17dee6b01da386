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
          values ("0.0360152, 0.0488295, 0.072864, 0.149015, 0.335922, 0.78289",
                 "0.0494139, 0.0612118, 0.0845954, 0.160974, 0.348482, 0.795891",
                 "0.0762757, 0.0964014, 0.129238, 0.20883, 0.395114, 0.842439",
                 "0.130707, 0.160918, 0.20923, 0.328965, 0.538677, 0.981066",
                 "0.222916, 0.267768, 0.338459, 0.50689, 0.803974, 1.30865",
                 "0.431799, 0.499101, 0.606074, 0.861702, 1.29385, 2.02468",
                 "0.875622, 0.969115, 1.123, 1.4993, 2.13856, 3.18187",
                 "2.96182, 3.09087, 3.32491, 3.95508, 5.0918, 6.97923",
                 "10.5221, 10.6628, 10.939, 11.7944, 13.5699, 16.7679",
                 "41.4316, 41.5737, 41.8575, 42.7959, 45.048, 49.8256",
                 "171.937, 172.079, 172.363, 173.311, 175.672, 181.244",
                 "687.086, 687.229, 687.513, 688.461, 690.83, 696.51");
        }
        rise_transition ("hush_delay") {
          values ("0.0263255, 0.0423687, 0.0744529, 0.181358, 0.448639, 1.09008",
                 "0.0316921, 0.0443796, 0.074483, 0.181381, 0.448746, 1.09008",
                 "0.0566318, 0.0744836, 0.101358, 0.188729, 0.448627, 1.09012",
                 "0.10508, 0.128047, 0.166801, 0.270792, 0.485064, 1.09011",
                 "0.190205, 0.225307, 0.280216, 0.413524, 0.670249, 1.1871",
                 "0.387623, 0.441678, 0.527766, 0.727968, 1.06663, 1.69523",
                 "0.824013, 0.891563, 1.01395, 1.31899, 1.82048, 2.63552",
                 "3.0804, 3.10049, 3.19856, 3.64666, 4.57037, 6.08234",
                 "11.5581, 11.5483, 11.5426, 11.6901, 12.7289, 15.2602",
                 "46.288, 46.2729, 46.244, 46.1798, 46.252, 47.9951",
                 "192.935, 192.918, 192.885, 192.778, 192.562, 192.336",
                 "771.806, 771.789, 771.753, 771.642, 771.378, 770.754");
        }
        cell_fall ("hush_delay") {
          values ("0.034128, 0.0452271, 0.0660271, 0.132159, 0.294913, 0.684403",
                 "0.0424937, 0.0544242, 0.0751164, 0.141751, 0.304929, 0.694753",
                 "0.0509392, 0.0707848, 0.102839, 0.179488, 0.342204, 0.731972",
                 "0.049221, 0.0796794, 0.128624, 0.247261, 0.454433, 0.842575",
                 "0.0165619, 0.0611713, 0.131722, 0.302257, 0.597372, 1.09695",
                 "-0.118366, -0.0525887, 0.0528442, 0.307383, 0.744085, 1.47284",
                 "-0.498197, -0.406291, -0.255719, 0.113892, 0.750018, 1.80386",
                 "-2.53257, -2.40398, -2.1723, -1.55373, -0.44053, 1.42274",
                 "-10.0838, -9.94314, -9.66729, -8.81686, -7.06775, -3.93645",
                 "-40.9926, -40.8505, -40.5668, -39.6293, -37.3849, -32.6559",
                 "-171.498, -171.356, -171.071, -170.124, -167.764, -162.203",
                 "-686.651, -686.509, -686.225, -685.277, -682.908, -677.23");
        }
        fall_transition ("hush_delay") {
          values ("0.0202986, 0.0330301, 0.0585079, 0.143452, 0.355735, 0.865191",
                 "0.0265558, 0.0361848, 0.058857, 0.143474, 0.355784, 0.865201",
                 "0.0516942, 0.0663325, 0.0904284, 0.156306, 0.355788, 0.865186",
                 "0.104335, 0.12696, 0.161589, 0.248955, 0.413862, 0.869026",
                 "0.195612, 0.231046, 0.284608, 0.406951, 0.624396, 1.02064",
                 "0.403838, 0.46103, 0.548823, 0.746646, 1.0608, 1.59448",
                 "0.855536, 0.932495, 1.06404, 1.37681, 1.87207, 2.63064",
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
          values ("0.0387423, 0.0399676, 0.0412483, 0.0425108, 0.0430681, 0.0433054",
                 "0.0384053, 0.0389063, 0.0397841, 0.041239, 0.0424972, 0.0430513",
                 "0.0438074, 0.0430451, 0.0423198, 0.0417554, 0.0420748, 0.0427015",
                 "0.0645067, 0.0622894, 0.0593171, 0.0541545, 0.0491698, 0.0460675",
                 "0.114644, 0.111278, 0.10593, 0.0944792, 0.0801105, 0.0660258",
                 "0.257586, 0.252888, 0.244919, 0.225106, 0.194389, 0.156248",
                 "0.603649, 0.597729, 0.587311, 0.559501, 0.509516, 0.434339",
                 "2.33927, 2.33207, 2.31847, 2.27865, 2.19851, 2.05319",
                 "8.70645, 8.6988, 8.68375, 8.63587, 8.52865, 8.31402",
                 "34.7551, 34.7473, 34.7318, 34.6807, 34.5569, 34.2817",
                 "144.737, 144.73, 144.714, 144.662, 144.534, 144.23",
                 "578.877, 578.871, 578.854, 578.802, 578.675, 578.364");
        }
        fall_power ("hush_energy") {
          values ("-0.0104993, -0.00938862, -0.00825849, -0.00720016, -0.00664746, -0.00659989",
                 "-0.0115549, -0.0108096, -0.00970805, -0.00821593, -0.00724816, -0.00672374",
                 "-0.00737126, -0.00790557, -0.00828367, -0.00813756, -0.00748547, -0.0069693",
                 "0.012633, 0.010372, 0.00721903, 0.00219522, -0.00177546, -0.00412906",
                 "0.0625085, 0.0587848, 0.0528748, 0.0402123, 0.025638, 0.0130058",
                 "0.205253, 0.200023, 0.191188, 0.169111, 0.134723, 0.0947569",
                 "0.551238, 0.544711, 0.533158, 0.502194, 0.446341, 0.361854",
                 "2.28685, 2.27897, 2.26403, 2.22002, 2.13094, 1.96872",
                 "8.65402, 8.6457, 8.62927, 8.57683, 8.45869, 8.22069",
                 "34.7025, 34.6942, 34.677, 34.6216, 34.4866, 34.184",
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
      capacitance : 0.010594;
      rise_capacitance : 0.0106272;
      fall_capacitance : 0.0105607;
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
                 "2420.35, 2422.36, 2426.41, 2438.24, 2461.34, 2503.8");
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
                 "1.01473, 1.2678, 1.78703, 3.49354, 7.69921, 17.4232");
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
                 "562.323, 563.529, 566.109, 572.982, 586.294, 609.532",
                 "2221.86, 2224.67, 2228.74, 2240.2, 2262.38, 2302.66");
        }
        fall_transition ("hush_delay") {
          values ("0.178456, 0.220485, 0.305598, 0.595069, 1.3276, 3.08888",
                 "0.178404, 0.220436, 0.305614, 0.595372, 1.32801, 3.08913",
                 "0.179498, 0.222055, 0.30811, 0.598452, 1.3301, 3.08993",
                 "0.187144, 0.226667, 0.31163, 0.601282, 1.33216, 3.09123",
                 "0.247653, 0.292235, 0.370571, 0.62162, 1.33348, 3.09227",
                 "0.311485, 0.373436, 0.487589, 0.809744, 1.44706, 3.09481",
                 "0.372201, 0.451385, 0.60043, 1.03397, 1.89204, 3.45",
                 "0.448955, 0.551979, 0.750664, 1.3597, 2.66171, 5.14532",
                 "0.50178, 0.620659, 0.855687, 1.60281, 3.30064, 6.8127",
                 "0.537191, 0.670376, 0.930907, 1.77601, 3.79166, 8.21788",
                 "0.551541, 0.685948, 0.960243, 1.87645, 4.09851, 9.2124",
                 "0.557894, 0.696827, 0.976301, 1.92075, 4.24304, 9.71527");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.114813, 0.120906, 0.128521, 0.133844, 0.14454, 0.169709",
                 "0.116247, 0.122252, 0.128916, 0.134721, 0.145619, 0.170778",
                 "0.117991, 0.120225, 0.123923, 0.131543, 0.144137, 0.170237",
                 "0.120002, 0.121905, 0.125206, 0.133963, 0.148893, 0.176791",
                 "0.142467, 0.144644, 0.148366, 0.157803, 0.174408, 0.204636",
                 "0.201017, 0.205031, 0.211835, 0.228228, 0.253255, 0.289529",
                 "0.318492, 0.325311, 0.33725, 0.367528, 0.415856, 0.480988",
                 "0.848968, 0.861986, 0.885327, 0.947727, 1.05753, 1.22573",
                 "2.69399, 2.71656, 2.75745, 2.86936, 3.07543, 3.41623",
                 "10.0644, 10.1037, 10.1744, 10.3706, 10.7412, 11.3783",
                 "40.8667, 40.9319, 41.053, 41.3919, 42.0413, 43.1835",
                 "161.978, 162.076, 162.272, 162.839, 163.922, 165.862");
        }
        fall_power ("hush_energy") {
          values ("-0.00137116, -0.000658759, 0.000110717, 0.00209675, 0.00699823, 0.0187159",
                 "0.00113952, 0.00256859, 0.00401983, 0.00619835, 0.0106413, 0.0222421",
                 "2.31639e-05, 0.00115366, 0.00269442, 0.00569398, 0.0111269, 0.0229697",
                 "0.0106794, 0.0124842, 0.0152377, 0.020674, 0.0279406, 0.0407992",
                 "0.0440764, 0.0465521, 0.0508517, 0.0610771, 0.0738078, 0.0899352",
                 "0.128642, 0.133139, 0.140684, 0.159001, 0.187086, 0.220166",
                 "0.304293, 0.312538, 0.326716, 0.361657, 0.415836, 0.487997",
                 "1.09608, 1.11386, 1.14509, 1.22538, 1.35927, 1.5547",
                 "3.82447, 3.85843, 3.91915, 4.08048, 4.36247, 4.79883",
                 "14.6552, 14.7198, 14.8319, 15.1403, 15.7042, 16.6242",
                 "59.7884, 59.8871, 60.0989, 60.6566, 61.7192, 63.5276",
                 "236.952, 237.189, 237.53, 238.484, 240.309, 243.573");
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
      capacitance : 0.00760935;
      rise_capacitance : 0.00763594;
      fall_capacitance : 0.00758276;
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
          values ("0.287917, 0.318258, 0.368673, 0.511784, 0.848884, 1.6512",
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
                 "2217.02, 2216.95, 2217.05, 2217.19, 2217.55, 2218.3");
        }
        rise_transition ("hush_delay") {
          values ("0.0664685, 0.0954931, 0.148664, 0.329537, 0.804246, 1.95617",
                 "0.0665629, 0.0956081, 0.148777, 0.329635, 0.804287, 1.95617",
                 "0.067182, 0.0960439, 0.149112, 0.329842, 0.804305, 1.95624",
                 "0.0688092, 0.0971254, 0.150281, 0.33019, 0.804395, 1.95629",
                 "0.0761639, 0.104916, 0.157785, 0.336271, 0.806296, 1.95622",
                 "0.0814128, 0.111772, 0.166167, 0.34103, 0.809466, 1.96081",
                 "0.0867263, 0.118262, 0.172812, 0.34581, 0.809739, 1.96043",
                 "0.0922176, 0.124929, 0.179861, 0.351571, 0.811254, 1.95927",
                 "0.0974688, 0.129382, 0.184521, 0.356863, 0.812789, 1.95955",
                 "0.0991255, 0.1303, 0.186633, 0.359723, 0.81633, 1.96199",
                 "0.0986924, 0.131653, 0.187731, 0.358887, 0.815455, 1.97022",
                 "0.100293, 0.132022, 0.188778, 0.359938, 0.817863, 1.96698");
        }
        cell_fall ("hush_delay") {
          values ("0.48819, 0.520818, 0.572944, 0.704665, 0.965588, 1.54248",
                 "0.490331, 0.522837, 0.574912, 0.706896, 0.967875, 1.54479",
                 "0.530643, 0.562934, 0.614707, 0.746113, 1.00657, 1.58334",
                 "0.727904, 0.760061, 0.811869, 0.942887, 1.20333, 1.78012",
                 "1.17129, 1.20478, 1.25778, 1.39061, 1.65207, 2.22924",
                 "2.12587, 2.16251, 2.21946, 2.36141, 2.6339, 3.21915",
                 "4.0388, 4.07842, 4.13931, 4.28821, 4.56813, 5.15413",
                 "12.4473, 12.4901, 12.5555, 12.7122, 13.001, 13.5904",
                 "41.1633, 41.2076, 41.2754, 41.4359, 41.7292, 42.3206",
                 "155.057, 155.102, 155.173, 155.331, 155.627, 156.22",
                 "629.958, 630.003, 630.072, 630.234, 630.531, 631.125",
                 "2496.26, 2496.25, 2496.32, 2496.44, 2496.71, 2497.29");
        }
        fall_transition ("hush_delay") {
          values ("0.0778521, 0.102071, 0.143548, 0.262694, 0.552602, 1.2838",
                 "0.0778864, 0.10209, 0.14359, 0.262726, 0.552726, 1.28383",
                 "0.0783146, 0.102488, 0.143932, 0.26305, 0.55281, 1.28399",
                 "0.0803131, 0.103498, 0.144571, 0.263333, 0.552826, 1.28397",
                 "0.0881433, 0.111253, 0.152632, 0.268784, 0.554824, 1.28428",
                 "0.108032, 0.132908, 0.174327, 0.293044, 0.575674, 1.29724",
                 "0.126589, 0.153343, 0.19556, 0.313663, 0.59099, 1.30248",
                 "0.148739, 0.177666, 0.221648, 0.340116, 0.612232, 1.31035",
                 "0.165285, 0.194254, 0.238479, 0.357189, 0.626484, 1.31678",
                 "0.171774, 0.201143, 0.246127, 0.366313, 0.636856, 1.32366",
                 "0.177155, 0.204311, 0.250464, 0.37157, 0.638838, 1.32771",
                 "0.177715, 0.20405, 0.252488, 0.370882, 0.641117, 1.32697");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hush_energy") {
          values ("0.0571642, 0.0572632, 0.0577741, 0.0593359, 0.0605219, 0.0614128",
                 "0.0578582, 0.0579678, 0.0584944, 0.0598784, 0.061403, 0.0622213",
                 "0.0700682, 0.0702111, 0.0706978, 0.0720132, 0.0734711, 0.0741739",
                 "0.115645, 0.115601, 0.115917, 0.117116, 0.118483, 0.11941",
                 "0.206134, 0.205806, 0.205775, 0.206415, 0.2076, 0.208556",
                 "0.417394, 0.416764, 0.416407, 0.4165, 0.417354, 0.418324",
                 "0.866669, 0.865887, 0.865227, 0.864861, 0.865395, 0.86626",
                 "2.92049, 2.91946, 2.91854, 2.9177, 2.91783, 2.91849",
                 "10.0777, 10.0766, 10.0756, 10.0743, 10.0743, 10.0748",
                 "38.6778, 38.6767, 38.6753, 38.674, 38.673, 38.674",
                 "158.244, 158.241, 158.239, 158.238, 158.238, 158.238",
                 "628.387, 628.364, 628.371, 628.368, 628.373, 628.36");
        }
        fall_power ("hush_energy") {
          values ("0.146102, 0.145358, 0.145072, 0.145675, 0.146598, 0.147129",
                 "0.1426, 0.141843, 0.141548, 0.142054, 0.14318, 0.1437",
                 "0.139762, 0.138798, 0.138369, 0.138895, 0.139591, 0.140063",
                 "0.158103, 0.157152, 0.156628, 0.156894, 0.157629, 0.158147",
                 "0.206201, 0.204893, 0.203874, 0.203441, 0.20389, 0.204478",
                 "0.31495, 0.312852, 0.310847, 0.308985, 0.3085, 0.308757",
                 "0.540972, 0.538279, 0.535395, 0.532221, 0.53067, 0.530395",
                 "1.58167, 1.57835, 1.57443, 1.56962, 1.56658, 1.56537",
                 "5.25779, 5.25409, 5.24961, 5.24373, 5.23964, 5.23759",
                 "20.0554, 20.0515, 20.0467, 20.04, 20.0353, 20.0326",
                 "82.1056, 82.1017, 82.0967, 82.0901, 82.0852, 82.0819",
                 "326.429, 326.42, 326.415, 326.406, 326.398, 326.394");
        }
      }
    }
  }
}
