/* Made-up test library for the specify delays of tests/test_verilog.py */
library (irstack_hv_specify_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  cell (hv_nand2_1) {
    area : 12.096;
    cell_leakage_power : 14.62;
    leakage_power () { value : 3.184; when : "!A&!B"; }
    leakage_power () { value : 5.217; when : "!A&B"; }
    leakage_power () { value : 4.906; when : "A&!B"; }
    leakage_power () { value : 14.62; when : "A&B"; }
    pin (A) { direction : input; capacitance : 0.00253; rise_capacitance : 0.00261; fall_capacitance : 0.00246; }
    pin (B) { direction : input; capacitance : 0.00271; rise_capacitance : 0.00279; fall_capacitance : 0.00263; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.04637, 0.09728, 0.2241, 0.4999", \
            "0.07053, 0.1269, 0.2616, 0.5484", \
            "0.1335, 0.1989, 0.347, 0.6521", \
            "0.2754, 0.3541, 0.5216, 0.8534", \
            "0.5994, 0.698, 0.8946, 1.266" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.05175, 0.1255, 0.3143, 0.731", \
            "0.07044, 0.1488, 0.3445, 0.7707", \
            "0.1185, 0.2048, 0.412, 0.854", \
            "0.2262, 0.3239, 0.5479, 1.013", \
            "0.4709, 0.5857, 0.8347, 1.334" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.04145, 0.08351, 0.189, 0.4194", \
            "0.06214, 0.1082, 0.2197, 0.4582", \
            "0.1168, 0.1696, 0.291, 0.5431", \
            "0.2411, 0.3038, 0.4396, 0.7116", \
            "0.5265, 0.604, 0.7613, 1.063" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.03255, 0.07374, 0.1791, 0.4112", \
            "0.04394, 0.08787, 0.1972, 0.4349", \
            "0.07338, 0.1219, 0.238, 0.485", \
            "0.1395, 0.1947, 0.3206, 0.5811", \
            "0.2899, 0.3552, 0.4958, 0.7764" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.04827, 0.1006, 0.2309, 0.5143", \
            "0.07434, 0.1322, 0.2707, 0.5654", \
            "0.1426, 0.2098, 0.362, 0.6755", \
            "0.297, 0.3778, 0.55, 0.8909", \
            "0.6501, 0.7514, 0.9534, 1.335" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.05263, 0.1276, 0.3196, 0.7434", \
            "0.07164, 0.1514, 0.3504, 0.7838", \
            "0.1206, 0.2083, 0.419, 0.8685", \
            "0.2301, 0.3294, 0.5572, 1.03", \
            "0.4789, 0.5956, 0.8489, 1.357" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.04513, 0.09026, 0.2035, 0.4507", \
            "0.06865, 0.1181, 0.2377, 0.4936", \
            "0.1311, 0.1878, 0.318, 0.5885", \
            "0.2736, 0.3409, 0.4865, 0.7783", \
            "0.6013, 0.6844, 0.8532, 1.177" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.04, 0.12, 0.35, 0.9, 2.2");
          index_2 ("0.002, 0.008, 0.024, 0.06");
          values ( \
            "0.03433, 0.07776, 0.1888, 0.4337", \
            "0.04634, 0.09267, 0.208, 0.4587", \
            "0.07738, 0.1286, 0.251, 0.5114", \
            "0.1471, 0.2053, 0.3381, 0.6128", \
            "0.3057, 0.3746, 0.5228, 0.8188" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          values ( \
            "0.02657, 0.02676, 0.02715, 0.02798, 0.02982", \
            "0.027, 0.02727, 0.02774, 0.02872, 0.03079", \
            "0.02815, 0.02853, 0.02917, 0.03039, 0.0328", \
            "0.03092, 0.03149, 0.03236, 0.03393, 0.03688", \
            "0.03745, 0.03829, 0.03951, 0.04161, 0.04535" \
          );
        }
        fall_power (energy_template_5x5) {
          values ( \
            "0.02275, 0.02292, 0.02325, 0.02396, 0.02555", \
            "0.02304, 0.02327, 0.02368, 0.02452, 0.02629", \
            "0.0238, 0.02413, 0.02468, 0.02572, 0.0278", \
            "0.02562, 0.0261, 0.02685, 0.0282, 0.03073", \
            "0.02987, 0.03058, 0.03163, 0.03343, 0.03664" \
          );
        }
      }
    }
  }
  cell (hv_a21o1oi_1) {
    area : 21.773;
    cell_leakage_power : 22.41;
    pin (A) { direction : input; capacitance : 0.00258; }
    pin (B) { direction : input; capacitance : 0.00264; }
    pin (C) { direction : input; capacitance : 0.00249; }
    pin (D) { direction : input; capacitance : 0.00277; }
    pin (Y) {
      direction : output;
      function : "!(D|(A&(B|C)))";
      timing () {
        related_pin : "A";
        when : "B&!C&!D";
        sdf_cond : "B&!C&!D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.05318562, 0.1123062, 0.2486944, 0.5767795, 1.34684", \
            "0.08514924, 0.1522858, 0.2992894, 0.643273, 1.437169", \
            "0.1684418, 0.2485528, 0.4127385, 0.7824552, 1.614931", \
            "0.3661523, 0.4656949, 0.6556137, 1.06387, 1.954126", \
            "0.8264967, 0.9551715, 1.18367, 1.649706, 2.626587" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04379299, 0.08573273, 0.1829357, 0.4173106, 0.9681911", \
            "0.06756348, 0.1148735, 0.2191884, 0.4642145, 1.031064", \
            "0.1300981, 0.1861004, 0.3019264, 0.5641925, 1.156888", \
            "0.279386, 0.3484066, 0.4814726, 0.7695586, 1.400964", \
            "0.6281901, 0.7167279, 0.8756404, 1.202436, 1.891876" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B&C&!D";
        sdf_cond : "!B&C&!D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.0522374, 0.1099093, 0.2429554, 0.5630009, 1.314192", \
            "0.08424625, 0.1497376, 0.293139, 0.6286935, 1.403136", \
            "0.1678649, 0.2460128, 0.4061752, 0.7668322, 1.578909", \
            "0.3666482, 0.4637516, 0.6490166, 1.047269, 1.91571", \
            "0.8299146, 0.9554364, 1.178336, 1.632952, 2.585895" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04464997, 0.08713087, 0.1855881, 0.4229872, 0.9809759", \
            "0.06940829, 0.1173288, 0.2229896, 0.4711774, 1.045341", \
            "0.1346958, 0.1914208, 0.3087413, 0.5743915, 1.174735", \
            "0.2907752, 0.3606863, 0.4954693, 0.7872726, 1.426825", \
            "0.6557561, 0.7454364, 0.9063994, 1.237412, 1.935748" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B&C&!D";
        sdf_cond : "B&C&!D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.05080771, 0.1065225, 0.2350536, 0.5442383, 1.269937", \
            "0.08253069, 0.1457996, 0.2843346, 0.6085019, 1.356663", \
            "0.1655984, 0.2410944, 0.3958216, 0.7442396, 1.528758", \
            "0.3633528, 0.457161, 0.6361389, 1.020877, 1.859846", \
            "0.8246185, 0.9458807, 1.161216, 1.600405, 2.521009" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04532045, 0.0881592, 0.1874458, 0.4268447, 0.9895338", \
            "0.07097418, 0.1192983, 0.2258493, 0.4761277, 1.055128", \
            "0.1387741, 0.1959769, 0.3142857, 0.5821737, 1.187574", \
            "0.3010743, 0.3715744, 0.5074927, 0.8017541, 1.446694", \
            "0.6809043, 0.77134, 0.9336589, 1.26746, 1.971678" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C&!D";
        sdf_cond : "A&!C&!D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.04963398, 0.1036966, 0.2284165, 0.5284331, 1.232613", \
            "0.08119291, 0.1425857, 0.2770129, 0.5915678, 1.317544", \
            "0.1640164, 0.2372737, 0.3874129, 0.7254994, 1.486755", \
            "0.3614543, 0.4524808, 0.6261516, 0.9994808, 1.813573", \
            "0.8223559, 0.9400223, 1.148972, 1.575138, 2.468444" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04078742, 0.07909257, 0.1678717, 0.3819352, 0.8850751", \
            "0.06434039, 0.1075504, 0.2028251, 0.4266167, 0.9443414", \
            "0.1267198, 0.1778688, 0.2836571, 0.5231946, 1.064526", \
            "0.2762307, 0.3392698, 0.4608039, 0.7239238, 1.30061", \
            "0.6263919, 0.7072568, 0.8523976, 1.150872, 1.780564" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.04853594, 0.1010504, 0.2221987, 0.5136238, 1.197639", \
            "0.07994552, 0.1395803, 0.2701578, 0.575705, 1.280892", \
            "0.1625526, 0.2337121, 0.3795518, 0.7079567, 1.447412", \
            "0.359725, 0.4481448, 0.6168423, 0.9794806, 1.77026", \
            "0.8203604, 0.9346572, 1.137623, 1.551585, 2.41931" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04163643, 0.0804882, 0.1705343, 0.3876524, 0.8979723", \
            "0.06614842, 0.1099751, 0.2066094, 0.4335945, 0.9587072", \
            "0.1311978, 0.1830767, 0.2903746, 0.5333304, 1.082387", \
            "0.2872916, 0.3512303, 0.4744988, 0.7413734, 1.326289", \
            "0.6531284, 0.7351473, 0.8823592, 1.185093, 1.823771" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A&!B&!D";
        sdf_cond : "A&!B&!D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.04994197, 0.1036202, 0.2274531, 0.5253362, 1.224509", \
            "0.08281869, 0.1437749, 0.2772461, 0.5895642, 1.310378", \
            "0.1694595, 0.2421959, 0.3912674, 0.7269497, 1.482792", \
            "0.3765092, 0.4668883, 0.6393241, 1.009999, 1.818301", \
            "0.8605711, 0.9774008, 1.184865, 1.608, 2.494953" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.04244237, 0.08179386, 0.1729981, 0.3929089, 0.9097927", \
            "0.06790058, 0.1122909, 0.2101682, 0.4400729, 0.9719397", \
            "0.1355893, 0.1881355, 0.2968135, 0.5428942, 1.099013", \
            "0.2981976, 0.3629586, 0.4878126, 0.7581199, 1.350559", \
            "0.6795558, 0.7626297, 0.9117351, 1.218363, 1.865255" \
          );
        }
      }
      timing () {
        related_pin : "D";
        when : "!A&!B&!C";
        sdf_cond : "!A&!B&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.03225848, 0.06670236, 0.1461627, 0.3373063, 0.7859467", \
            "0.0538494, 0.09296339, 0.1786083, 0.3790144, 0.8415414", \
            "0.1108582, 0.1575312, 0.2531864, 0.4685848, 0.9535884", \
            "0.2472507, 0.3052446, 0.415892, 0.6537439, 1.17241", \
            "0.5663426, 0.641309, 0.7744331, 1.045948, 1.615082" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.0345053, 0.0662952, 0.1399741, 0.3176279, 0.7351899", \
            "0.05558128, 0.09144181, 0.1705114, 0.3562388, 0.7859047", \
            "0.1117195, 0.1541688, 0.2419637, 0.4407588, 0.8900161", \
            "0.2467225, 0.2990394, 0.3999021, 0.6182684, 1.096867", \
            "0.5635385, 0.6306493, 0.7511034, 0.9988113, 1.5214" \
          );
        }
      }
      timing () {
        related_pin : "D";
        when : "!A&(B|C)";
        sdf_cond : "!A&(B|C)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.03368047, 0.06940781, 0.151829, 0.3500951, 0.8154529", \
            "0.05658914, 0.09716062, 0.1859968, 0.3938706, 0.8736324", \
            "0.1171886, 0.1656008, 0.2648203, 0.4882449, 0.9913209", \
            "0.2623294, 0.3224843, 0.4372547, 0.6839695, 1.221963", \
            "0.6021097, 0.6798696, 0.8179542, 1.099586, 1.689928" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.03352816, 0.0642235, 0.1353656, 0.3069025, 0.7100873", \
            "0.05437062, 0.08899643, 0.1653436, 0.3446761, 0.7595481", \
            "0.1099821, 0.1509697, 0.2357418, 0.4276921, 0.861481", \
            "0.2438521, 0.2943677, 0.3917575, 0.6026052, 1.064725", \
            "0.5581966, 0.6229966, 0.7393033, 0.9784824, 1.483077" \
          );
        }
      }
      timing () {
        related_pin : "D";
        when : "A&!B&!C";
        sdf_cond : "A&!B&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.03448123, 0.07082066, 0.1546539, 0.3563168, 0.8296473", \
            "0.05830441, 0.09957098, 0.1899292, 0.4013643, 0.8893457", \
            "0.1214336, 0.1706752, 0.2715946, 0.498847, 1.010542", \
            "0.2727898, 0.3339753, 0.450712, 0.7016537, 1.248864", \
            "0.6273404, 0.7064325, 0.8468829, 1.13334, 1.733795" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.03249181, 0.0620524, 0.1305645, 0.29576, 0.6840398", \
            "0.05303771, 0.08638347, 0.1599082, 0.3326112, 0.7321461", \
            "0.1079475, 0.1474199, 0.2290581, 0.4139124, 0.8316649", \
            "0.240254, 0.2889021, 0.3826916, 0.5857447, 1.030781", \
            "0.5511026, 0.6135072, 0.7255142, 0.9558513, 1.441792" \
          );
        }
      }
    }
  }
  cell (hv_inv_1) {
    area : 7.2576;
    cell_leakage_power : 2.873;
    pin (A) { direction : input; capacitance : 0.00238; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_template_5x5) {
          values ( \
            "0.02994, 0.0554, 0.1151, 0.26, 0.6016", \
            "0.0443, 0.07253, 0.1359, 0.2862, 0.6361", \
            "0.08258, 0.1153, 0.1846, 0.3438, 0.707", \
            "0.1746, 0.2141, 0.2922, 0.4648, 0.8479", \
            "0.3907, 0.4402, 0.5317, 0.7241, 1.137" \
          );
        }
      }
    }
  }
  cell (hv_tap) { area : 9.6768; dont_touch : true; dont_use : true; cell_leakage_power : 0; }
}
