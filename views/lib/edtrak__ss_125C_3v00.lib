/* edtrak__ss_125C_3v00, written by edtrak/characterise.py from ngspice runs of the netlists that signoff extract writes */
library (edtrak__ss_125C_3v00) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3.2;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (ss_125C_3v00) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : ss_125C_3v00;
  voltage_map (VPWR, 3);
  voltage_map (VPB, 3);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (table_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1");
  }
  power_lut_template (table_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1");
  }
  cell (edtrak__inv_1) {
    area : 6.3936;
    cell_leakage_power : 0.2298;
    leakage_power () {
      when : "!A";
      value : 0.43948;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.020127;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004408;
      rise_capacitance : 0.004409;
      fall_capacitance : 0.004407;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.07191, 0.0978, 0.14726, 0.24322, 0.42085, 0.77451, 1.2455", \
            "0.088778, 0.11351, 0.16254, 0.25878, 0.43675, 0.79074, 1.2618", \
            "0.11268, 0.1459, 0.19649, 0.29177, 0.46964, 0.82372, 1.295", \
            "0.1462, 0.18901, 0.25779, 0.36214, 0.53837, 0.89144, 1.3622", \
            "0.19896, 0.25375, 0.34157, 0.48127, 0.68144, 1.0311, 1.4999", \
            "0.28127, 0.35384, 0.46808, 0.64686, 0.9126, 1.3195, 1.7835", \
            "0.41376, 0.51025, 0.66189, 0.89622, 1.237, 1.7744, 2.3468" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.054417, 0.089106, 0.15861, 0.29761, 0.55843, 1.0801, 1.7756", \
            "0.061396, 0.090845, 0.15874, 0.29774, 0.55848, 1.0801, 1.7756", \
            "0.087916, 0.11242, 0.16875, 0.29804, 0.55903, 1.0803, 1.7758", \
            "0.11778, 0.15507, 0.21305, 0.32372, 0.56264, 1.0807, 1.7761", \
            "0.17014, 0.21476, 0.29075, 0.41203, 0.61861, 1.0895, 1.776", \
            "0.2629, 0.31869, 0.4101, 0.56302, 0.7953, 1.2077, 1.819", \
            "0.41872, 0.49509, 0.61516, 0.80104, 1.0878, 1.5563, 2.1002" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.062748, 0.083631, 0.12331, 0.20028, 0.34292, 0.62713, 1.0057", \
            "0.075852, 0.097311, 0.13687, 0.21415, 0.35701, 0.64142, 1.0201", \
            "0.089044, 0.1195, 0.16644, 0.24318, 0.38599, 0.67041, 1.049", \
            "0.10238, 0.14241, 0.20579, 0.30269, 0.44635, 0.7299, 1.108", \
            "0.11228, 0.1653, 0.2486, 0.37799, 0.56386, 0.85283, 1.2295", \
            "0.10837, 0.17895, 0.29019, 0.46095, 0.70788, 1.086, 1.4791", \
            "0.06995, 0.16323, 0.31118, 0.53952, 0.86701, 1.368, 1.8993" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.040082, 0.066187, 0.11823, 0.22232, 0.41776, 0.80873, 1.3301", \
            "0.049352, 0.069947, 0.11832, 0.22265, 0.41797, 0.80883, 1.3301", \
            "0.072321, 0.095235, 0.1338, 0.22586, 0.41842, 0.80926, 1.3303", \
            "0.10616, 0.13536, 0.18354, 0.26214, 0.42984, 0.81004, 1.3309", \
            "0.16499, 0.20261, 0.26249, 0.36049, 0.50938, 0.83833, 1.3322", \
            "0.26418, 0.31619, 0.39553, 0.51716, 0.70294, 1.0023, 1.4251", \
            "0.43242, 0.5063, 0.61797, 0.78058, 1.0122, 1.3866, 1.7949" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.032296, 0.033206, 0.034155, 0.034873, 0.035314, 0.035572, 0.03568", \
            "0.032188, 0.03267, 0.033411, 0.034306, 0.034933, 0.035347, 0.035536", \
            "0.033607, 0.03344, 0.03351, 0.033906, 0.034603, 0.035104, 0.035368", \
            "0.037907, 0.037038, 0.036048, 0.035283, 0.035026, 0.035326, 0.035473", \
            "0.048069, 0.046324, 0.044002, 0.041385, 0.039096, 0.037761, 0.037053", \
            "0.070291, 0.067423, 0.063277, 0.058076, 0.05256, 0.047178, 0.043869", \
            "0.11656, 0.11257, 0.10631, 0.09742, 0.086993, 0.074897, 0.065945" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.0077047, -0.0068247, -0.0059656, -0.0053431, -0.0049901, -0.0047883, -0.0047028", \
            "-0.0081218, -0.0074416, -0.0065827, -0.0058049, -0.0052711, -0.0049401, -0.0047935", \
            "-0.0072296, -0.0071172, -0.0066728, -0.0060423, -0.0054856, -0.0050777, -0.0048848", \
            "-0.0033715, -0.0041071, -0.004716, -0.0049693, -0.0049241, -0.0047806, -0.0046912", \
            "0.0066358, 0.0048025, 0.0025388, 0.0003326, -0.0013662, -0.002596, -0.0032148", \
            "0.028742, 0.025758, 0.021403, 0.016001, 0.010678, 0.0058405, 0.0029258", \
            "0.074982, 0.070851, 0.064296, 0.054823, 0.0436, 0.031545, 0.023166" \
          );
        }
      }
    }
  }
  cell (edtrak__inv_4) {
    area : 14.9184;
    cell_leakage_power : 0.81145;
    leakage_power () {
      when : "!A";
      value : 1.5611;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.061796;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.015977;
      rise_capacitance : 0.01598;
      fall_capacitance : 0.015974;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.067074, 0.094189, 0.14563, 0.24511, 0.42914, 0.79554, 1.2835", \
            "0.084397, 0.1101, 0.16095, 0.26061, 0.44505, 0.81176, 1.2999", \
            "0.10594, 0.14164, 0.19494, 0.29369, 0.47806, 0.84477, 1.333", \
            "0.13846, 0.18372, 0.25565, 0.36398, 0.54647, 0.91241, 1.4002", \
            "0.19031, 0.24835, 0.33952, 0.48358, 0.68937, 1.0519, 1.5376", \
            "0.27249, 0.34919, 0.4677, 0.65121, 0.92328, 1.3398, 1.8207", \
            "0.40668, 0.50882, 0.66624, 0.90616, 1.2535, 1.8019, 2.3864" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.048102, 0.084662, 0.1577, 0.30378, 0.5777, 1.1256, 1.8562", \
            "0.056673, 0.086829, 0.1577, 0.30394, 0.57775, 1.1257, 1.8563", \
            "0.081137, 0.10911, 0.1678, 0.30419, 0.57823, 1.1258, 1.8564", \
            "0.10854, 0.14908, 0.21194, 0.32899, 0.58044, 1.1264, 1.8566", \
            "0.1587, 0.20642, 0.28671, 0.41553, 0.6357, 1.1338, 1.8566", \
            "0.24629, 0.30719, 0.40329, 0.56318, 0.80756, 1.2471, 1.8956", \
            "0.39646, 0.47894, 0.60483, 0.79775, 1.0959, 1.5869, 2.1663" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.057252, 0.078597, 0.11888, 0.19678, 0.34114, 0.62882, 1.012", \
            "0.069095, 0.092362, 0.13241, 0.2106, 0.35516, 0.64303, 1.0263", \
            "0.08006, 0.11249, 0.16149, 0.2395, 0.3841, 0.67187, 1.0551", \
            "0.090469, 0.13279, 0.19859, 0.29797, 0.44385, 0.73088, 1.1137", \
            "0.09546, 0.15166, 0.23804, 0.37041, 0.55958, 0.85247, 1.2338", \
            "0.08425, 0.15875, 0.27379, 0.44866, 0.69957, 1.0826, 1.4808", \
            "0.03359, 0.13219, 0.28492, 0.5181, 0.85051, 1.3578, 1.8954" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.034847, 0.061535, 0.11468, 0.22082, 0.41986, 0.81804, 1.349", \
            "0.046129, 0.06664, 0.11479, 0.2211, 0.41998, 0.81811, 1.349", \
            "0.067034, 0.091701, 0.13157, 0.22458, 0.42072, 0.81845, 1.3493", \
            "0.099492, 0.13042, 0.18074, 0.26207, 0.43246, 0.81883, 1.3497", \
            "0.1561, 0.19618, 0.25844, 0.35937, 0.51297, 0.84794, 1.3508", \
            "0.25116, 0.30776, 0.39009, 0.51502, 0.70466, 1.0115, 1.4439", \
            "0.41316, 0.49357, 0.6109, 0.77756, 1.0122, 1.394, 1.8119" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.11392, 0.11763, 0.12165, 0.12455, 0.12626, 0.12724, 0.12764", \
            "0.11412, 0.11585, 0.11881, 0.12237, 0.12481, 0.12639, 0.1271", \
            "0.12026, 0.11925, 0.11933, 0.12084, 0.12353, 0.12546, 0.12644", \
            "0.13778, 0.13371, 0.12945, 0.12617, 0.12513, 0.12624, 0.12677", \
            "0.17852, 0.17052, 0.16077, 0.15, 0.14077, 0.13548, 0.13265", \
            "0.26573, 0.25356, 0.2363, 0.21505, 0.19276, 0.17153, 0.15848", \
            "0.44636, 0.42976, 0.40412, 0.36813, 0.32625, 0.27824, 0.24301" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "-0.035718, -0.031949, -0.028535, -0.026206, -0.024911, -0.024195, -0.023901", \
            "-0.036826, -0.034108, -0.030735, -0.027826, -0.025925, -0.024764, -0.024263", \
            "-0.032625, -0.032419, -0.030878, -0.028589, -0.026634, -0.025248, -0.024576", \
            "-0.016631, -0.020163, -0.022958, -0.02418, -0.024285, -0.024026, -0.023847", \
            "0.023245, 0.015204, 0.0056113, -0.0035702, -0.010491, -0.015596, -0.018186", \
            "0.11026, 0.09757, 0.079387, 0.057299, 0.035897, 0.016772, 0.00527", \
            "0.29096, 0.27378, 0.24671, 0.20812, 0.16313, 0.11549, 0.082628" \
          );
        }
      }
    }
  }
  cell (edtrak__a21oi_1) {
    area : 14.9184;
    cell_leakage_power : 0.35733;
    leakage_power () {
      when : "!A1 & !A2 & !B1";
      value : 0.66917;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1";
      value : 0.02227;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1";
      value : 1.0578;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & B1";
      value : 0.02227;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1";
      value : 0.99827;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & B1";
      value : 0.02227;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & !B1";
      value : 0.050341;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & B1";
      value : 0.016225;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0055563;
      rise_capacitance : 0.0055363;
      fall_capacitance : 0.0055763;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0054573;
      rise_capacitance : 0.0054452;
      fall_capacitance : 0.0054694;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0057154;
      rise_capacitance : 0.0057171;
      fall_capacitance : 0.0057136;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.17964, 0.21493, 0.28245, 0.41387, 0.65707, 1.1411, 1.7853", \
            "0.19159, 0.22695, 0.29515, 0.42766, 0.67177, 1.1564, 1.8011", \
            "0.21297, 0.24813, 0.31624, 0.44952, 0.69478, 1.1804, 1.8256", \
            "0.23894, 0.27973, 0.35356, 0.48639, 0.73172, 1.218, 1.8639", \
            "0.27453, 0.32134, 0.40536, 0.55621, 0.80658, 1.2909, 1.9358", \
            "0.33322, 0.39281, 0.49444, 0.66646, 0.94908, 1.4508, 2.0897", \
            "0.42724, 0.50448, 0.63544, 0.84975, 1.1787, 1.7423, 2.4224" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.1366, 0.18312, 0.27653, 0.4635, 0.81379, 1.514, 2.4476", \
            "0.13716, 0.18343, 0.2767, 0.46366, 0.81388, 1.5141, 2.4476", \
            "0.14216, 0.18583, 0.27742, 0.46415, 0.81426, 1.5143, 2.4477", \
            "0.17568, 0.21328, 0.29554, 0.47073, 0.81445, 1.5146, 2.4478", \
            "0.23187, 0.27328, 0.35731, 0.51785, 0.83851, 1.5157, 2.4478", \
            "0.3558, 0.39462, 0.4747, 0.63813, 0.9405, 1.573, 2.4647", \
            "0.56608, 0.61374, 0.70432, 0.87085, 1.1756, 1.7838, 2.6093" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.15978, 0.1871, 0.23923, 0.3393, 0.52203, 0.88261, 1.3609", \
            "0.16943, 0.19692, 0.2493, 0.34965, 0.53261, 0.89338, 1.3717", \
            "0.19344, 0.22059, 0.27285, 0.37329, 0.55638, 0.91728, 1.3957", \
            "0.23837, 0.2699, 0.32593, 0.42519, 0.60752, 0.96782, 1.4459", \
            "0.29362, 0.33282, 0.40347, 0.52579, 0.71705, 1.0743, 1.5505", \
            "0.36337, 0.41262, 0.50094, 0.6538, 0.89762, 1.2985, 1.77", \
            "0.44686, 0.51024, 0.62329, 0.81735, 1.1224, 1.63, 2.1999" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.15284, 0.18627, 0.25282, 0.38583, 0.63559, 1.1361, 1.8039", \
            "0.15245, 0.18641, 0.25299, 0.38614, 0.63573, 1.1361, 1.8039", \
            "0.15861, 0.18942, 0.25356, 0.38649, 0.63628, 1.1364, 1.8041", \
            "0.19922, 0.2264, 0.28153, 0.39939, 0.63758, 1.1368, 1.8045", \
            "0.26878, 0.303, 0.36561, 0.47599, 0.68521, 1.1453, 1.8045", \
            "0.39582, 0.4373, 0.5093, 0.63848, 0.8543, 1.2612, 1.8526", \
            "0.61749, 0.67249, 0.76586, 0.91916, 1.1657, 1.6058, 2.1414" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.20505, 0.23786, 0.30211, 0.42869, 0.6642, 1.1336, 1.7589", \
            "0.219, 0.25206, 0.31669, 0.44364, 0.67949, 1.1492, 1.7746", \
            "0.24253, 0.27567, 0.34049, 0.46798, 0.70434, 1.1744, 1.7999", \
            "0.27602, 0.3133, 0.38084, 0.50812, 0.74467, 1.2149, 1.8406", \
            "0.32193, 0.36404, 0.44211, 0.58458, 0.82425, 1.2924, 1.9171", \
            "0.41001, 0.46037, 0.55034, 0.70957, 0.97869, 1.4614, 2.0795", \
            "0.56601, 0.62939, 0.74131, 0.93227, 1.2369, 1.7745, 2.4304" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.16631, 0.21147, 0.30206, 0.48331, 0.82298, 1.5019, 2.4068", \
            "0.1665, 0.21186, 0.30229, 0.48346, 0.82307, 1.5019, 2.4068", \
            "0.16895, 0.21301, 0.30304, 0.48413, 0.8234, 1.5022, 2.4069", \
            "0.1975, 0.23641, 0.31839, 0.4896, 0.82429, 1.5024, 2.4072", \
            "0.2555, 0.29683, 0.37822, 0.53441, 0.84701, 1.5039, 2.4072", \
            "0.3749, 0.41412, 0.49388, 0.65324, 0.94767, 1.5612, 2.4246", \
            "0.58334, 0.63125, 0.71893, 0.88254, 1.181, 1.771, 2.5714" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.17398, 0.20122, 0.25326, 0.35325, 0.53592, 0.89647, 1.3748", \
            "0.18077, 0.20828, 0.26068, 0.36102, 0.54395, 0.90467, 1.383", \
            "0.19548, 0.22281, 0.27534, 0.37609, 0.5595, 0.92052, 1.399", \
            "0.22068, 0.25124, 0.30747, 0.40909, 0.59228, 0.95328, 1.4317", \
            "0.25317, 0.28895, 0.35391, 0.46994, 0.66349, 1.023, 1.5001", \
            "0.28693, 0.33162, 0.41205, 0.5511, 0.77519, 1.1675, 1.6452", \
            "0.30538, 0.36269, 0.46551, 0.64275, 0.91995, 1.3801, 1.9193" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.15269, 0.18608, 0.25278, 0.3858, 0.63559, 1.1361, 1.8039", \
            "0.15231, 0.18615, 0.25301, 0.38603, 0.63576, 1.1361, 1.8039", \
            "0.15806, 0.19006, 0.25411, 0.38643, 0.6364, 1.1365, 1.8041", \
            "0.18818, 0.217, 0.27527, 0.39815, 0.63874, 1.137, 1.8045", \
            "0.25265, 0.28257, 0.34088, 0.45481, 0.67492, 1.1474, 1.8044", \
            "0.37831, 0.41214, 0.47365, 0.5899, 0.80327, 1.231, 1.8468", \
            "0.59581, 0.64084, 0.7187, 0.852, 1.0722, 1.497, 2.0563" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & !A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.097711, 0.12375, 0.17409, 0.2716, 0.45136, 0.80828, 1.2831", \
            "0.11182, 0.13702, 0.18686, 0.28457, 0.46485, 0.82232, 1.2974", \
            "0.14209, 0.16998, 0.21772, 0.31413, 0.49407, 0.85166, 1.327", \
            "0.18316, 0.21893, 0.28033, 0.37996, 0.55736, 0.91342, 1.3881", \
            "0.2503, 0.29422, 0.37037, 0.49896, 0.69306, 1.0439, 1.5154", \
            "0.36017, 0.41715, 0.51291, 0.67205, 0.92048, 1.3187, 1.7832", \
            "0.54228, 0.61726, 0.74322, 0.9472, 1.2558, 1.7618, 2.3209" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.093238, 0.12819, 0.19775, 0.3364, 0.59615, 1.1155, 1.8078", \
            "0.094262, 0.12774, 0.19779, 0.33657, 0.59627, 1.1155, 1.8079", \
            "0.11583, 0.14292, 0.20323, 0.33684, 0.5968, 1.1158, 1.808", \
            "0.15082, 0.18658, 0.24139, 0.35729, 0.59896, 1.1162, 1.8083", \
            "0.19909, 0.23945, 0.31316, 0.43602, 0.65046, 1.1246, 1.8081", \
            "0.29246, 0.33819, 0.42044, 0.56937, 0.80862, 1.235, 1.8508", \
            "0.45295, 0.51232, 0.61449, 0.7848, 1.0639, 1.5458, 2.1123" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.069942, 0.085556, 0.11538, 0.17296, 0.27906, 0.48996, 0.7706", \
            "0.084136, 0.099312, 0.12905, 0.18693, 0.29338, 0.50452, 0.78532", \
            "0.10015, 0.12197, 0.15777, 0.21588, 0.32232, 0.53358, 0.81439", \
            "0.11463, 0.14371, 0.19253, 0.27025, 0.3824, 0.59285, 0.87325", \
            "0.12258, 0.16169, 0.22678, 0.33101, 0.48428, 0.71537, 0.99431", \
            "0.11032, 0.16298, 0.25054, 0.39028, 0.59473, 0.91083, 1.2401", \
            "0.04805, 0.11864, 0.23642, 0.4246, 0.70003, 1.1216, 1.5681" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.047279, 0.066564, 0.10486, 0.18155, 0.32535, 0.61311, 0.99685", \
            "0.053252, 0.069451, 0.10498, 0.18159, 0.32565, 0.61321, 0.99694", \
            "0.076971, 0.09319, 0.12111, 0.18703, 0.326, 0.61393, 0.99721", \
            "0.11236, 0.13353, 0.1697, 0.22888, 0.34641, 0.61474, 0.99791", \
            "0.17382, 0.20092, 0.24656, 0.32304, 0.43871, 0.66532, 1.01", \
            "0.27802, 0.31561, 0.37692, 0.47354, 0.62047, 0.85748, 1.1467", \
            "0.45262, 0.50698, 0.59479, 0.72736, 0.9155, 1.2138, 1.5459" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.12079, 0.15636, 0.22481, 0.35736, 0.60148, 1.0861, 1.7306", \
            "0.13272, 0.16712, 0.23505, 0.36793, 0.61283, 1.0983, 1.7433", \
            "0.1654, 0.19721, 0.26254, 0.39391, 0.63858, 1.1243, 1.7697", \
            "0.21245, 0.25469, 0.32795, 0.45514, 0.69645, 1.1803, 1.8252", \
            "0.29093, 0.34155, 0.43115, 0.58388, 0.82475, 1.3017, 1.9428", \
            "0.42605, 0.48947, 0.59777, 0.78297, 1.0773, 1.564, 2.1945", \
            "0.65822, 0.7401, 0.87947, 1.1077, 1.4639, 2.0624, 2.7311" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.13458, 0.18213, 0.27628, 0.46347, 0.81379, 1.514, 2.4476", \
            "0.13312, 0.18144, 0.27624, 0.46363, 0.81387, 1.5141, 2.4476", \
            "0.14889, 0.18951, 0.27652, 0.46377, 0.81416, 1.5143, 2.4477", \
            "0.18966, 0.22811, 0.30519, 0.47306, 0.81425, 1.5147, 2.4479", \
            "0.22755, 0.28058, 0.37796, 0.53565, 0.84302, 1.5143, 2.4479", \
            "0.31434, 0.36928, 0.47421, 0.66659, 0.97258, 1.5825, 2.4581", \
            "0.47343, 0.53993, 0.65833, 0.86652, 1.2242, 1.8443, 2.6466" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.071198, 0.086834, 0.11662, 0.17417, 0.28028, 0.49118, 0.77181", \
            "0.085821, 0.10103, 0.13079, 0.18861, 0.295, 0.50615, 0.78693", \
            "0.10275, 0.12438, 0.15988, 0.21786, 0.32429, 0.53552, 0.81626", \
            "0.11558, 0.14513, 0.19438, 0.2722, 0.38421, 0.59477, 0.87527", \
            "0.11686, 0.1573, 0.22425, 0.33051, 0.485, 0.71659, 0.99592", \
            "0.08747, 0.14259, 0.23424, 0.37927, 0.58901, 0.90884, 1.2397", \
            "-0.01144, 0.06305, 0.18693, 0.3844, 0.67118, 1.1051, 1.5586" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.047347, 0.06657, 0.10489, 0.1815, 0.32535, 0.61311, 0.99684", \
            "0.052472, 0.068852, 0.10487, 0.18169, 0.32558, 0.61319, 0.99695", \
            "0.075322, 0.091527, 0.12003, 0.18629, 0.32599, 0.61393, 0.99733", \
            "0.11048, 0.13177, 0.16812, 0.22715, 0.34512, 0.61515, 0.99799", \
            "0.17187, 0.19974, 0.24595, 0.3225, 0.43763, 0.66506, 1.0102", \
            "0.27762, 0.31661, 0.37938, 0.47634, 0.62329, 0.85849, 1.147", \
            "0.45542, 0.51263, 0.60296, 0.73794, 0.92686, 1.2243, 1.5535" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & !A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.1533, 0.18744, 0.25354, 0.38217, 0.61925, 1.0898, 1.7156", \
            "0.16455, 0.19821, 0.26419, 0.39311, 0.63085, 1.1021, 1.7283", \
            "0.19457, 0.22684, 0.2913, 0.4193, 0.65682, 1.1284, 1.7549", \
            "0.25189, 0.28963, 0.35534, 0.47972, 0.71474, 1.1845, 1.8105", \
            "0.33815, 0.38395, 0.46668, 0.61006, 0.84228, 1.3057, 1.928", \
            "0.48432, 0.5399, 0.63945, 0.81432, 1.096, 1.567, 2.1793", \
            "0.73067, 0.80238, 0.92831, 1.1427, 1.4844, 2.0638, 2.7142" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.16512, 0.21086, 0.30185, 0.48328, 0.82298, 1.5019, 2.4068", \
            "0.16446, 0.21051, 0.30186, 0.48347, 0.82309, 1.5019, 2.4068", \
            "0.17188, 0.21353, 0.30077, 0.48393, 0.82347, 1.5022, 2.4069", \
            "0.21001, 0.24676, 0.3244, 0.48997, 0.82399, 1.5025, 2.4071", \
            "0.25744, 0.30751, 0.3987, 0.54889, 0.85006, 1.5022, 2.4071", \
            "0.34447, 0.39837, 0.49962, 0.6833, 0.97775, 1.5695, 2.418", \
            "0.5084, 0.57206, 0.68495, 0.8872, 1.2331, 1.8325, 2.6086" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.073115, 0.088807, 0.11886, 0.17692, 0.28393, 0.49644, 0.77854", \
            "0.08762, 0.10298, 0.13302, 0.1913, 0.2987, 0.5114, 0.79361", \
            "0.10611, 0.1273, 0.16237, 0.22058, 0.32784, 0.54068, 0.82293", \
            "0.12164, 0.15033, 0.19877, 0.27589, 0.38777, 0.59986, 0.8818", \
            "0.12902, 0.1676, 0.23275, 0.3374, 0.49076, 0.72187, 1.0025", \
            "0.11315, 0.16457, 0.25209, 0.39342, 0.60041, 0.91813, 1.2474", \
            "0.04433, 0.11015, 0.22517, 0.4144, 0.69397, 1.1216, 1.5715" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.066354, 0.085931, 0.12454, 0.20131, 0.3452, 0.63298, 1.0167", \
            "0.071458, 0.088318, 0.12439, 0.20135, 0.34535, 0.63311, 1.0168", \
            "0.098149, 0.11065, 0.13972, 0.2061, 0.34532, 0.6333, 1.017", \
            "0.14206, 0.15954, 0.19138, 0.24697, 0.36465, 0.63445, 1.0175", \
            "0.21651, 0.23824, 0.27773, 0.34775, 0.4575, 0.68452, 1.0299", \
            "0.34277, 0.37194, 0.42374, 0.51054, 0.64971, 0.87859, 1.1664", \
            "0.54987, 0.59311, 0.66649, 0.78605, 0.9625, 1.2509, 1.5751" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.07919, 0.079919, 0.080674, 0.081304, 0.081717, 0.081972, 0.082077", \
            "0.077886, 0.078642, 0.079613, 0.080582, 0.081279, 0.081747, 0.081963", \
            "0.076718, 0.077296, 0.078184, 0.079361, 0.080481, 0.081273, 0.08166", \
            "0.077125, 0.077276, 0.077653, 0.078373, 0.079545, 0.080607, 0.081192", \
            "0.083094, 0.082468, 0.081714, 0.081011, 0.080897, 0.081221, 0.081515", \
            "0.10335, 0.10144, 0.098581, 0.095052, 0.091597, 0.08845, 0.086665", \
            "0.15201, 0.14879, 0.14345, 0.13555, 0.12604, 0.1154, 0.10784" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0066245, 0.0067359, 0.0068643, 0.0069762, 0.0070513, 0.0070944, 0.0071059", \
            "0.0054814, 0.0056568, 0.0058947, 0.0061287, 0.0063097, 0.0064348, 0.0064857", \
            "0.0048771, 0.0050178, 0.0052414, 0.0055162, 0.0057598, 0.0059552, 0.006056", \
            "0.0065295, 0.0063486, 0.0061593, 0.0060353, 0.0059957, 0.0060055, 0.0060195", \
            "0.01423, 0.013378, 0.012139, 0.010639, 0.0092119, 0.0080181, 0.0073648", \
            "0.035249, 0.03343, 0.030459, 0.026232, 0.021494, 0.016736, 0.013725", \
            "0.08327, 0.080452, 0.075486, 0.067524, 0.057038, 0.044689, 0.035698" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.092328, 0.092497, 0.092693, 0.092863, 0.092973, 0.093036, 0.093054", \
            "0.09156, 0.091819, 0.092143, 0.092457, 0.092688, 0.092838, 0.092895", \
            "0.090786, 0.091027, 0.091364, 0.09184, 0.092286, 0.092571, 0.092706", \
            "0.091054, 0.091095, 0.091183, 0.091431, 0.091932, 0.092325, 0.092526", \
            "0.096868, 0.096247, 0.095408, 0.094417, 0.093848, 0.093491, 0.093302", \
            "0.11839, 0.11654, 0.11363, 0.10972, 0.10564, 0.10167, 0.099229", \
            "0.17073, 0.16772, 0.16248, 0.15431, 0.14377, 0.13144, 0.12257" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0070678, 0.00715, 0.0072369, 0.0073109, 0.0073575, 0.0073845, 0.0073893", \
            "0.0058455, 0.0060254, 0.006262, 0.0064782, 0.0066372, 0.0067396, 0.0067837", \
            "0.0048024, 0.0050167, 0.0053215, 0.0056688, 0.005973, 0.0061996, 0.0063111", \
            "0.0057163, 0.0056811, 0.0056911, 0.0057879, 0.0059304, 0.0060728, 0.0061584", \
            "0.012862, 0.012155, 0.011142, 0.0099559, 0.0088497, 0.0079353, 0.0074098", \
            "0.034673, 0.03289, 0.029995, 0.025954, 0.021445, 0.016949, 0.01407", \
            "0.085876, 0.082965, 0.077853, 0.069738, 0.059131, 0.04665, 0.037556" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "!A1 & !A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.053507, 0.054322, 0.055322, 0.056254, 0.056913, 0.057336, 0.057525", \
            "0.05296, 0.053468, 0.054297, 0.05538, 0.056286, 0.056946, 0.05727", \
            "0.054292, 0.054226, 0.054352, 0.054821, 0.055761, 0.056535, 0.056973", \
            "0.059305, 0.058531, 0.057591, 0.056759, 0.056466, 0.056826, 0.057075", \
            "0.071375, 0.069873, 0.067659, 0.064835, 0.062186, 0.06035, 0.059372", \
            "0.098236, 0.095662, 0.091705, 0.086356, 0.080155, 0.07357, 0.06919", \
            "0.15476, 0.15106, 0.14501, 0.13598, 0.12476, 0.1109, 0.099886" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.0083516, -0.0074447, -0.0064053, -0.0055163, -0.0049274, -0.0045613, -0.0044022", \
            "-0.0089491, -0.0081842, -0.0071255, -0.0060134, -0.0051627, -0.0045791, -0.0043068", \
            "-0.0083001, -0.0079905, -0.0073217, -0.0063757, -0.0054405, -0.0047057, -0.0043353", \
            "-0.0043677, -0.0047913, -0.0050995, -0.0050785, -0.0047564, -0.0043059, -0.0040423", \
            "0.0071278, 0.0056509, 0.0036898, 0.0016178, -3.0622e-05, -0.0012848, -0.0019395", \
            "0.033749, 0.03115, 0.027069, 0.021575, 0.015809, 0.010261, 0.0067823", \
            "0.090383, 0.086679, 0.080426, 0.070803, 0.058607, 0.044747, 0.03469" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "!A1 & A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.053447, 0.054286, 0.055304, 0.05625, 0.056913, 0.057336, 0.057525", \
            "0.052768, 0.053339, 0.054245, 0.055333, 0.056256, 0.056937, 0.057264", \
            "0.053803, 0.053831, 0.054049, 0.054722, 0.055641, 0.05646, 0.056925", \
            "0.058222, 0.05756, 0.056785, 0.056165, 0.056196, 0.056553, 0.056886", \
            "0.068908, 0.067608, 0.065639, 0.063177, 0.061052, 0.059426, 0.058688", \
            "0.09269, 0.090392, 0.086928, 0.082191, 0.076729, 0.070891, 0.067054", \
            "0.14301, 0.13958, 0.13408, 0.12611, 0.11621, 0.10379, 0.093952" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.0074515, -0.0065623, -0.0055475, -0.0046668, -0.0040856, -0.0037277, -0.003572", \
            "-0.0077524, -0.0069832, -0.0059346, -0.004841, -0.0040141, -0.003456, -0.0031959", \
            "-0.0071663, -0.0067468, -0.0059994, -0.0050014, -0.004085, -0.0033807, -0.0030274", \
            "-0.0040563, -0.0042334, -0.0042568, -0.0039643, -0.0034678, -0.0029588, -0.0026792", \
            "0.005616, 0.0044518, 0.0029628, 0.0014991, 0.00040577, -0.00040773, -0.00085465", \
            "0.028968, 0.026681, 0.023152, 0.018512, 0.013789, 0.0093663, 0.006582", \
            "0.079365, 0.076006, 0.070346, 0.061731, 0.050975, 0.039051, 0.030561" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "A1 & !A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.068916, 0.069479, 0.070221, 0.070983, 0.071553, 0.071934, 0.072102", \
            "0.068064, 0.068537, 0.069258, 0.070142, 0.070938, 0.071553, 0.071847", \
            "0.068582, 0.068668, 0.068926, 0.06955, 0.070356, 0.0711, 0.071523", \
            "0.072298, 0.071874, 0.071299, 0.070832, 0.070899, 0.071214, 0.071505", \
            "0.082364, 0.081375, 0.079709, 0.077535, 0.075635, 0.074084, 0.073337", \
            "0.1055, 0.10361, 0.10063, 0.096307, 0.091162, 0.085543, 0.081766", \
            "0.15549, 0.1525, 0.14756, 0.14018, 0.13072, 0.11859, 0.10888" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.0076204, -0.0067342, -0.0057219, -0.004833, -0.0042549, -0.0038955, -0.0037372", \
            "-0.0079437, -0.0071774, -0.0061321, -0.005042, -0.004204, -0.0036408, -0.0033791", \
            "-0.007359, -0.0069324, -0.006205, -0.005212, -0.0042917, -0.0035764, -0.0032186", \
            "-0.0041457, -0.0043394, -0.004391, -0.0041263, -0.0036381, -0.0031413, -0.0028674", \
            "0.0056233, 0.0044948, 0.003013, 0.0014925, 0.0003353, -0.00053985, -0.0010005", \
            "0.029154, 0.02694, 0.023471, 0.018843, 0.014046, 0.0094816, 0.0066087", \
            "0.080068, 0.076805, 0.071232, 0.062668, 0.051889, 0.039795, 0.031113" \
          );
        }
      }
    }
  }
  cell (edtrak__tie_1) {
    area : 6.3936;
    cell_leakage_power : 1.0408e-08;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
