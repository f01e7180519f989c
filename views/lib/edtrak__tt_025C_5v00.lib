/* edtrak__tt_025C_5v00, written by edtrak/characterise.py from ngspice runs of the netlists that signoff extract writes */
library (edtrak__tt_025C_5v00) {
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
  nom_temperature : 25;
  nom_voltage : 5;
  operating_conditions (tt_025C_5v00) {
    process : 1;
    temperature : 25;
    voltage : 5;
  }
  default_operating_conditions : tt_025C_5v00;
  voltage_map (VPWR, 5);
  voltage_map (VPB, 5);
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
    cell_leakage_power : 0.040911;
    leakage_power () {
      when : "!A";
      value : 0.055773;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.026049;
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
      capacitance : 0.0046188;
      rise_capacitance : 0.0046199;
      fall_capacitance : 0.0046177;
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
            "0.042821, 0.055183, 0.080207, 0.1301, 0.22283, 0.40752, 0.65338", \
            "0.053861, 0.069718, 0.095489, 0.14386, 0.23574, 0.4198, 0.6654", \
            "0.072682, 0.092205, 0.12364, 0.17571, 0.26493, 0.4469, 0.69119", \
            "0.10248, 0.12835, 0.1687, 0.23182, 0.32997, 0.50701, 0.74788", \
            "0.15033, 0.18512, 0.2391, 0.32154, 0.44115, 0.63794, 0.87228", \
            "0.23048, 0.27705, 0.34973, 0.46043, 0.61778, 0.85982, 1.1301", \
            "0.37003, 0.43189, 0.5295, 0.67845, 0.89013, 1.21, 1.5474" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.032571, 0.047914, 0.082943, 0.15659, 0.2945, 0.57033, 0.93815", \
            "0.045021, 0.058874, 0.089106, 0.15707, 0.29461, 0.57044, 0.93821", \
            "0.062284, 0.079593, 0.11063, 0.17098, 0.29734, 0.57091, 0.9385", \
            "0.095093, 0.11633, 0.15074, 0.21336, 0.32539, 0.57762, 0.93903", \
            "0.15007, 0.17957, 0.22468, 0.29378, 0.41041, 0.63519, 0.96486", \
            "0.24608, 0.2857, 0.34802, 0.4412, 0.57269, 0.80373, 1.0991", \
            "0.42515, 0.47157, 0.55603, 0.68556, 0.86432, 1.1301, 1.4385" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.037486, 0.049457, 0.071654, 0.11542, 0.19674, 0.35874, 0.57448", \
            "0.041412, 0.057247, 0.082755, 0.12563, 0.20633, 0.36792, 0.58348", \
            "0.044212, 0.064477, 0.096805, 0.14816, 0.22817, 0.3882, 0.60283", \
            "0.042636, 0.06886, 0.11063, 0.17599, 0.27313, 0.43333, 0.64517", \
            "0.029132, 0.063399, 0.11766, 0.20284, 0.32709, 0.52311, 0.73951", \
            "-0.01014, 0.03427, 0.10523, 0.21537, 0.37733, 0.62926, 0.90082", \
            "-0.10648, -0.04869, 0.04345, 0.18779, 0.3993, 0.72761, 1.0789" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.026299, 0.03761, 0.06379, 0.1209, 0.22787, 0.44184, 0.72718", \
            "0.038771, 0.051186, 0.072486, 0.1228, 0.22817, 0.4421, 0.72733", \
            "0.060104, 0.074749, 0.099213, 0.14254, 0.23473, 0.4423, 0.72795", \
            "0.097609, 0.11752, 0.14774, 0.19589, 0.27716, 0.45807, 0.72927", \
            "0.16257, 0.19111, 0.23293, 0.29396, 0.38409, 0.54654, 0.77976", \
            "0.27675, 0.31757, 0.37811, 0.46416, 0.58028, 0.7603, 0.97835", \
            "0.485, 0.5406, 0.62705, 0.75146, 0.91598, 1.1511, 1.3982" \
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
            "0.096022, 0.096057, 0.096852, 0.098596, 0.099969, 0.10098, 0.10147", \
            "0.10908, 0.10662, 0.10412, 0.10243, 0.10232, 0.10229, 0.10235", \
            "0.13972, 0.13461, 0.12786, 0.12028, 0.11385, 0.1099, 0.10767", \
            "0.20541, 0.19752, 0.18588, 0.17055, 0.15355, 0.13726, 0.12859", \
            "0.34091, 0.33049, 0.31342, 0.28861, 0.25769, 0.22099, 0.19551", \
            "0.61473, 0.60219, 0.58057, 0.54532, 0.49689, 0.43302, 0.37841", \
            "1.1661, 1.1515, 1.1256, 1.0814, 1.0135, 0.91441, 0.82091" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.022708, -0.021918, -0.020585, -0.019164, -0.018096, -0.017383, -0.017056", \
            "-0.012454, -0.014233, -0.015501, -0.0161, -0.016284, -0.016325, -0.016325", \
            "0.015501, 0.0099744, 0.0037265, -0.0021502, -0.0067859, -0.010304, -0.012173", \
            "0.079176, 0.069503, 0.055884, 0.040218, 0.02547, 0.012187, 0.0042176", \
            "0.21307, 0.19981, 0.17843, 0.14844, 0.11522, 0.08124, 0.057992", \
            "0.48591, 0.46935, 0.44133, 0.39668, 0.33677, 0.26519, 0.21095", \
            "1.0362, 1.0167, 0.98246, 0.92473, 0.83819, 0.71379, 0.60547" \
          );
        }
      }
    }
  }
  cell (edtrak__inv_4) {
    area : 14.9184;
    cell_leakage_power : 0.1272;
    leakage_power () {
      when : "!A";
      value : 0.17563;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.078781;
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
      capacitance : 0.016828;
      rise_capacitance : 0.016832;
      fall_capacitance : 0.016823;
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
            "0.040652, 0.05385, 0.079964, 0.13252, 0.23062, 0.42635, 0.68705", \
            "0.051123, 0.067733, 0.094929, 0.14547, 0.2422, 0.43688, 0.69708", \
            "0.069262, 0.089761, 0.12217, 0.17638, 0.26964, 0.46144, 0.7197", \
            "0.098211, 0.12532, 0.16679, 0.23124, 0.33271, 0.51806, 0.77148", \
            "0.14556, 0.18184, 0.23707, 0.32068, 0.44216, 0.6448, 0.89005", \
            "0.22616, 0.27452, 0.3486, 0.46036, 0.61911, 0.86407, 1.1409", \
            "0.36936, 0.43306, 0.53196, 0.68182, 0.89437, 1.2156, 1.5561" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.031998, 0.048683, 0.086753, 0.16766, 0.31928, 0.62272, 1.0273", \
            "0.044552, 0.060477, 0.093761, 0.16856, 0.31946, 0.62277, 1.0273", \
            "0.062909, 0.082058, 0.11636, 0.1831, 0.32278, 0.62306, 1.0274", \
            "0.097517, 0.12131, 0.1587, 0.22719, 0.35252, 0.63076, 1.0278", \
            "0.15694, 0.18939, 0.23847, 0.31286, 0.4401, 0.69076, 1.0557", \
            "0.26286, 0.3054, 0.37316, 0.47279, 0.61307, 0.86578, 1.1942", \
            "0.47037, 0.51424, 0.60271, 0.74059, 0.93015, 1.213, 1.5497" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.034946, 0.047874, 0.07077, 0.11601, 0.20009, 0.36772, 0.59101", \
            "0.038103, 0.054994, 0.081683, 0.12607, 0.20953, 0.37675, 0.59983", \
            "0.039469, 0.06117, 0.095001, 0.14819, 0.23096, 0.39657, 0.61875", \
            "0.03581, 0.063581, 0.10729, 0.17507, 0.2752, 0.44071, 0.66014", \
            "0.019146, 0.055265, 0.11184, 0.19947, 0.32764, 0.52916, 0.75219", \
            "-0.02571, 0.02099, 0.09423, 0.20802, 0.37397, 0.63273, 0.91157", \
            "-0.13068, -0.07064, 0.02383, 0.17168, 0.38782, 0.72387, 1.0841" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.025191, 0.036725, 0.063923, 0.12375, 0.2356, 0.45944, 0.75791", \
            "0.037365, 0.05051, 0.073057, 0.1257, 0.23574, 0.45966, 0.758", \
            "0.059104, 0.074671, 0.10007, 0.1455, 0.24207, 0.45994, 0.7584", \
            "0.097795, 0.11915, 0.15018, 0.19964, 0.28475, 0.47535, 0.75931", \
            "0.16556, 0.19613, 0.23958, 0.30139, 0.39315, 0.5629, 0.80814", \
            "0.28678, 0.33003, 0.39294, 0.48049, 0.59713, 0.78009, 1.0064", \
            "0.51104, 0.56927, 0.65877, 0.78563, 0.95203, 1.1874, 1.4367" \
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
            "0.35488, 0.35275, 0.35375, 0.35857, 0.36253, 0.3655, 0.3669", \
            "0.41261, 0.40022, 0.38746, 0.37733, 0.3741, 0.37175, 0.37075", \
            "0.54351, 0.52055, 0.49026, 0.45586, 0.42552, 0.40535, 0.39395", \
            "0.8188, 0.78566, 0.73625, 0.6702, 0.59654, 0.5248, 0.48405", \
            "1.3822, 1.34, 1.2704, 1.1678, 1.0379, 0.88245, 0.7705", \
            "2.5188, 2.4691, 2.3822, 2.2403, 2.043, 1.7775, 1.5473", \
            "4.8008, 4.744, 4.643, 4.4682, 4.198, 3.7966, 3.4124" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "-0.099472, -0.097417, -0.093118, -0.088636, -0.085411, -0.08337, -0.082408", \
            "-0.057741, -0.066803, -0.073298, -0.07692, -0.078733, -0.07975, -0.080201", \
            "0.056405, 0.028335, 0.00035428, -0.024376, -0.043627, -0.058197, -0.065843", \
            "0.32037, 0.26976, 0.20338, 0.13599, 0.076518, 0.023967, -0.0072422", \
            "0.87638, 0.80776, 0.69922, 0.55523, 0.41442, 0.27975, 0.18939", \
            "2.0084, 1.9257, 1.7839, 1.5595, 1.2735, 0.97145, 0.75777", \
            "4.2879, 4.1932, 4.0244, 3.7363, 3.3042, 2.7114, 2.2473" \
          );
        }
      }
    }
  }
  cell (edtrak__a21oi_1) {
    area : 14.9184;
    cell_leakage_power : 0.067831;
    leakage_power () {
      when : "!A1 & !A2 & !B1";
      value : 0.087561;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1";
      value : 0.026368;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1";
      value : 0.11708;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & B1";
      value : 0.026368;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1";
      value : 0.14956;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & B1";
      value : 0.026368;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & !B1";
      value : 0.082998;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & B1";
      value : 0.02635;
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
      capacitance : 0.0058772;
      rise_capacitance : 0.0058673;
      fall_capacitance : 0.005887;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0057873;
      rise_capacitance : 0.0057843;
      fall_capacitance : 0.0057903;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0060232;
      rise_capacitance : 0.0060245;
      fall_capacitance : 0.0060218;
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
            "0.086827, 0.10468, 0.13898, 0.20511, 0.3263, 0.56617, 0.88485", \
            "0.092742, 0.11027, 0.14381, 0.20959, 0.33099, 0.57118, 0.89013", \
            "0.10291, 0.12163, 0.15705, 0.22169, 0.34096, 0.58007, 0.89837", \
            "0.12443, 0.14629, 0.18471, 0.25241, 0.37137, 0.60444, 0.91931", \
            "0.1581, 0.18548, 0.23292, 0.31301, 0.43988, 0.6732, 0.97821", \
            "0.20624, 0.24158, 0.3026, 0.40399, 0.56, 0.8173, 1.1261", \
            "0.27252, 0.31862, 0.39864, 0.53098, 0.73126, 1.0526, 1.4097" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.071564, 0.095045, 0.14291, 0.23936, 0.42025, 0.78199, 1.2643", \
            "0.07752, 0.098902, 0.1442, 0.23957, 0.42032, 0.78207, 1.2643", \
            "0.097356, 0.11593, 0.15643, 0.24585, 0.42124, 0.78243, 1.2645", \
            "0.14087, 0.15756, 0.195, 0.27347, 0.43606, 0.78557, 1.2647", \
            "0.22784, 0.24696, 0.28373, 0.35418, 0.49907, 0.81675, 1.2771", \
            "0.37631, 0.40033, 0.44698, 0.53044, 0.66634, 0.95044, 1.3612", \
            "0.6496, 0.67452, 0.72945, 0.83594, 1.008, 1.2911, 1.6557" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.079756, 0.093406, 0.11946, 0.16939, 0.2605, 0.44029, 0.67885", \
            "0.089288, 0.1023, 0.12778, 0.17724, 0.268, 0.4475, 0.6859", \
            "0.10567, 0.121, 0.14872, 0.19744, 0.28647, 0.46454, 0.70211", \
            "0.12592, 0.14472, 0.17829, 0.23646, 0.33085, 0.50449, 0.73909", \
            "0.14947, 0.17271, 0.21463, 0.2869, 0.40111, 0.59473, 0.8248", \
            "0.17501, 0.20398, 0.25617, 0.34688, 0.49042, 0.72703, 0.99558", \
            "0.19859, 0.23499, 0.30008, 0.41435, 0.59455, 0.89325, 1.2264" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.078223, 0.095091, 0.12807, 0.1936, 0.31667, 0.56324, 0.89223", \
            "0.085078, 0.099405, 0.12956, 0.19366, 0.31689, 0.56342, 0.89231", \
            "0.11265, 0.12522, 0.14969, 0.20461, 0.31899, 0.56381, 0.89279", \
            "0.1656, 0.17961, 0.20531, 0.25499, 0.351, 0.57235, 0.89314", \
            "0.26705, 0.28512, 0.31572, 0.3672, 0.45827, 0.64623, 0.92968", \
            "0.4497, 0.47589, 0.5188, 0.58619, 0.68511, 0.86375, 1.1084", \
            "0.78097, 0.8194, 0.88303, 0.98076, 1.1166, 1.3209, 1.5562" \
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
            "0.099146, 0.11528, 0.14678, 0.20838, 0.32254, 0.54969, 0.85199", \
            "0.10585, 0.12178, 0.15294, 0.2144, 0.32859, 0.55582, 0.85815", \
            "0.11979, 0.13656, 0.16881, 0.2286, 0.34097, 0.56688, 0.86834", \
            "0.15184, 0.17017, 0.2036, 0.26526, 0.37594, 0.5956, 0.89344", \
            "0.20821, 0.2307, 0.27113, 0.34157, 0.45649, 0.67399, 0.96079", \
            "0.30161, 0.33028, 0.38151, 0.46948, 0.60827, 0.84193, 1.1292", \
            "0.45862, 0.49566, 0.56186, 0.67507, 0.85138, 1.1398, 1.4642" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.087334, 0.1098, 0.15514, 0.24615, 0.41709, 0.75895, 1.2147", \
            "0.091762, 0.11266, 0.1561, 0.24635, 0.41718, 0.75905, 1.2148", \
            "0.11011, 0.12805, 0.1674, 0.25237, 0.41794, 0.75923, 1.215", \
            "0.15437, 0.17076, 0.20621, 0.27952, 0.43282, 0.76274, 1.2154", \
            "0.24571, 0.26335, 0.29674, 0.36247, 0.49726, 0.79507, 1.2285", \
            "0.40677, 0.42926, 0.47144, 0.54593, 0.66943, 0.93265, 1.3155", \
            "0.70503, 0.72965, 0.78169, 0.87807, 1.0307, 1.2849, 1.6218" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.08435, 0.098118, 0.12433, 0.17439, 0.26559, 0.44545, 0.68403", \
            "0.087434, 0.1008, 0.12659, 0.17639, 0.26743, 0.44716, 0.68569", \
            "0.093612, 0.10808, 0.13495, 0.18476, 0.27436, 0.45287, 0.69071", \
            "0.10024, 0.11743, 0.14854, 0.20309, 0.29506, 0.47033, 0.70543", \
            "0.098899, 0.11996, 0.15834, 0.22533, 0.33168, 0.51504, 0.74667", \
            "0.0763, 0.10217, 0.14947, 0.23298, 0.3664, 0.58641, 0.83646", \
            "0.0051, 0.03689, 0.09565, 0.1993, 0.36665, 0.64472, 0.95467" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.078471, 0.095057, 0.12795, 0.1936, 0.31668, 0.56324, 0.89223", \
            "0.083822, 0.09889, 0.12989, 0.19387, 0.31695, 0.56339, 0.8923", \
            "0.10671, 0.11944, 0.1451, 0.20246, 0.3195, 0.5638, 0.89257", \
            "0.15989, 0.17175, 0.1949, 0.24313, 0.34273, 0.57085, 0.8936", \
            "0.26064, 0.27552, 0.30195, 0.34881, 0.43451, 0.62587, 0.91881", \
            "0.44145, 0.46282, 0.49887, 0.55851, 0.65064, 0.81871, 1.0622", \
            "0.77026, 0.80051, 0.85284, 0.93753, 1.0602, 1.2531, 1.4772" \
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
            "0.051071, 0.062709, 0.086466, 0.13424, 0.22339, 0.40097, 0.63726", \
            "0.064888, 0.078256, 0.1009, 0.14627, 0.23337, 0.40941, 0.64496", \
            "0.0881, 0.1033, 0.13005, 0.17724, 0.26014, 0.43173, 0.66451", \
            "0.1273, 0.14705, 0.17994, 0.23437, 0.32377, 0.48779, 0.71372", \
            "0.19296, 0.21913, 0.26264, 0.33227, 0.43684, 0.61606, 0.83339", \
            "0.30637, 0.34132, 0.3994, 0.49203, 0.62821, 0.84182, 1.0861", \
            "0.51033, 0.55665, 0.63373, 0.7575, 0.93888, 1.2191, 1.5181" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.049534, 0.065631, 0.10083, 0.1727, 0.30682, 0.57495, 0.93244", \
            "0.061551, 0.075759, 0.1067, 0.17345, 0.307, 0.57506, 0.93252", \
            "0.080949, 0.09846, 0.12736, 0.18754, 0.31123, 0.57529, 0.93279", \
            "0.11757, 0.13496, 0.16759, 0.22983, 0.34127, 0.58546, 0.93314", \
            "0.18314, 0.2058, 0.24457, 0.30931, 0.42522, 0.64783, 0.9676", \
            "0.29663, 0.32697, 0.37965, 0.46304, 0.58666, 0.81437, 1.1082", \
            "0.50537, 0.54171, 0.61105, 0.72426, 0.88898, 1.1412, 1.4427" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.042704, 0.051284, 0.068257, 0.10159, 0.16318, 0.28552, 0.44824", \
            "0.047494, 0.059158, 0.078865, 0.11177, 0.17281, 0.29477, 0.45732", \
            "0.049338, 0.064623, 0.09015, 0.13165, 0.19454, 0.31501, 0.47669", \
            "0.043326, 0.063255, 0.097002, 0.15121, 0.23176, 0.36021, 0.51923", \
            "0.019115, 0.045347, 0.089325, 0.16068, 0.2666, 0.43168, 0.61163", \
            "-0.04432, -0.01024, 0.04707, 0.14006, 0.27946, 0.49685, 0.72896", \
            "-0.19185, -0.14743, -0.07273, 0.04901, 0.23076, 0.51665, 0.82306" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.027941, 0.036907, 0.056563, 0.099065, 0.17871, 0.33776, 0.54989", \
            "0.040641, 0.049758, 0.065502, 0.10206, 0.17877, 0.33805, 0.55004", \
            "0.062792, 0.073483, 0.092006, 0.12459, 0.1895, 0.33842, 0.55065", \
            "0.10314, 0.11778, 0.14112, 0.17827, 0.2399, 0.3655, 0.55757", \
            "0.17401, 0.195, 0.22811, 0.27735, 0.34799, 0.47078, 0.63069", \
            "0.29896, 0.32885, 0.37721, 0.4486, 0.5452, 0.6883, 0.85315", \
            "0.52475, 0.56634, 0.63519, 0.73924, 0.88078, 1.0797, 1.2803" \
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
            "0.060887, 0.076944, 0.1095, 0.1744, 0.29507, 0.53481, 0.85352", \
            "0.077423, 0.092991, 0.12299, 0.18512, 0.30354, 0.5417, 0.85972", \
            "0.10475, 0.12263, 0.15599, 0.21524, 0.32853, 0.56182, 0.87679", \
            "0.15554, 0.17748, 0.21472, 0.28064, 0.39215, 0.61537, 0.92266", \
            "0.24365, 0.27265, 0.32081, 0.39887, 0.52268, 0.74569, 1.0389", \
            "0.40035, 0.43902, 0.5032, 0.60568, 0.75749, 1.0071, 1.3093", \
            "0.68777, 0.73901, 0.82454, 0.96154, 1.1623, 1.4739, 1.816" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.069328, 0.093106, 0.14229, 0.23925, 0.42024, 0.782, 1.2643", \
            "0.078896, 0.10006, 0.14445, 0.23905, 0.42029, 0.78207, 1.2643", \
            "0.10036, 0.11916, 0.15957, 0.24708, 0.4206, 0.78241, 1.2645", \
            "0.1278, 0.15032, 0.19671, 0.27756, 0.43945, 0.78429, 1.2649", \
            "0.19169, 0.21649, 0.26055, 0.34709, 0.5023, 0.82278, 1.2774", \
            "0.30391, 0.33535, 0.39112, 0.48362, 0.64019, 0.95097, 1.3715", \
            "0.5075, 0.5451, 0.61711, 0.73841, 0.91925, 1.2286, 1.6434" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.043918, 0.05254, 0.069552, 0.1029, 0.16448, 0.28681, 0.44953", \
            "0.048649, 0.060375, 0.08008, 0.11302, 0.17415, 0.29615, 0.45872", \
            "0.047879, 0.063561, 0.089762, 0.13192, 0.19522, 0.31602, 0.47784", \
            "0.033744, 0.054905, 0.090249, 0.14683, 0.22965, 0.35955, 0.51913", \
            "-0.008308, 0.019385, 0.066338, 0.14211, 0.25363, 0.42444, 0.60745", \
            "-0.10901, -0.07285, -0.01181, 0.08767, 0.2362, 0.46658, 0.70816", \
            "-0.33141, -0.28421, -0.20498, -0.07508, 0.11918, 0.42492, 0.75036" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.027432, 0.036523, 0.05653, 0.099103, 0.17869, 0.33774, 0.54989", \
            "0.03974, 0.04894, 0.064858, 0.10168, 0.17879, 0.33806, 0.55009", \
            "0.061251, 0.072274, 0.091211, 0.12409, 0.18924, 0.3384, 0.55073", \
            "0.10152, 0.11649, 0.14057, 0.17865, 0.24066, 0.36586, 0.55734", \
            "0.17392, 0.1956, 0.22926, 0.27982, 0.35177, 0.47465, 0.6328", \
            "0.30283, 0.33439, 0.3838, 0.45635, 0.55433, 0.69968, 0.86391", \
            "0.53498, 0.58013, 0.65287, 0.75996, 0.90289, 1.1036, 1.3063" \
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
            "0.074071, 0.089688, 0.12071, 0.18231, 0.29684, 0.52443, 0.82703", \
            "0.090021, 0.10422, 0.13338, 0.1927, 0.30525, 0.53134, 0.83324", \
            "0.11872, 0.13513, 0.16608, 0.22175, 0.3297, 0.55128, 0.85012", \
            "0.17166, 0.19064, 0.2245, 0.28641, 0.39194, 0.60396, 0.89559", \
            "0.26245, 0.28723, 0.33038, 0.40276, 0.52003, 0.73226, 1.0105", \
            "0.41999, 0.45299, 0.51022, 0.60503, 0.74891, 0.98733, 1.2762", \
            "0.70246, 0.74648, 0.82288, 0.94944, 1.1397, 1.4392, 1.7687" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.084763, 0.10834, 0.15461, 0.24611, 0.41711, 0.75894, 1.2147", \
            "0.092069, 0.11273, 0.15545, 0.2459, 0.41728, 0.75906, 1.2147", \
            "0.11182, 0.13016, 0.16952, 0.25278, 0.4171, 0.75933, 1.215", \
            "0.14259, 0.16449, 0.20792, 0.28331, 0.43607, 0.76157, 1.2152", \
            "0.20919, 0.2321, 0.27336, 0.35491, 0.50104, 0.8024, 1.2298", \
            "0.32654, 0.35663, 0.40889, 0.496, 0.64392, 0.93636, 1.3306", \
            "0.53347, 0.57152, 0.64158, 0.7573, 0.93091, 1.2242, 1.6138" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.045878, 0.054788, 0.072502, 0.10682, 0.16901, 0.29156, 0.45435", \
            "0.052954, 0.064267, 0.083667, 0.11699, 0.17868, 0.30089, 0.46353", \
            "0.057097, 0.07152, 0.096349, 0.13729, 0.19994, 0.32083, 0.48269", \
            "0.051719, 0.070166, 0.10247, 0.15599, 0.23638, 0.36474, 0.52428", \
            "0.022816, 0.046434, 0.088263, 0.15887, 0.26573, 0.43264, 0.61374", \
            "-0.0574, -0.02693, 0.0268, 0.11881, 0.25982, 0.48309, 0.72038", \
            "-0.24759, -0.20805, -0.13808, -0.0188, 0.16505, 0.46022, 0.77789" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.038229, 0.04741, 0.067505, 0.11024, 0.18993, 0.34903, 0.56122", \
            "0.052769, 0.059796, 0.075875, 0.11286, 0.18994, 0.34927, 0.56141", \
            "0.078781, 0.087557, 0.10433, 0.13518, 0.20053, 0.34967, 0.56187", \
            "0.12689, 0.13826, 0.15804, 0.19252, 0.25164, 0.37685, 0.56896", \
            "0.21045, 0.22679, 0.25429, 0.29862, 0.36572, 0.48547, 0.64343", \
            "0.35363, 0.37802, 0.41882, 0.48276, 0.57322, 0.71266, 0.87453", \
            "0.60241, 0.63884, 0.69985, 0.79537, 0.92858, 1.1208, 1.3184" \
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
            "0.22394, 0.22628, 0.22959, 0.23315, 0.23584, 0.23768, 0.23853", \
            "0.22516, 0.22595, 0.22761, 0.23053, 0.2338, 0.23632, 0.23765", \
            "0.2448, 0.24273, 0.24035, 0.23839, 0.23778, 0.23869, 0.23917", \
            "0.30619, 0.30051, 0.29191, 0.28079, 0.26941, 0.25991, 0.25484", \
            "0.44854, 0.43944, 0.42419, 0.40088, 0.37214, 0.34027, 0.31791", \
            "0.74558, 0.73397, 0.71295, 0.67758, 0.62756, 0.56157, 0.50665", \
            "1.3478, 1.3341, 1.3088, 1.2637, 1.1929, 1.0852, 0.98268" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0057117, 0.0058986, 0.0061688, 0.0064886, 0.0067585, 0.0069484, 0.0070319", \
            "0.0092971, 0.0086897, 0.0079784, 0.0073035, 0.006839, 0.0065345, 0.0063804", \
            "0.028967, 0.026319, 0.022565, 0.018233, 0.01428, 0.01098, 0.0091953", \
            "0.086588, 0.080483, 0.070961, 0.058342, 0.044861, 0.032042, 0.02417", \
            "0.22332, 0.21336, 0.19626, 0.17004, 0.13791, 0.10273, 0.078297", \
            "0.51516, 0.50198, 0.47795, 0.43724, 0.37863, 0.30202, 0.2418", \
            "1.1131, 1.0972, 1.0674, 1.0141, 0.92989, 0.80112, 0.67985" \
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
            "0.26344, 0.26429, 0.26545, 0.26667, 0.26758, 0.26819, 0.26848", \
            "0.26433, 0.26444, 0.26482, 0.26572, 0.26687, 0.26768, 0.26809", \
            "0.28443, 0.282, 0.27878, 0.27532, 0.27273, 0.27145, 0.27061", \
            "0.3519, 0.34576, 0.33606, 0.32285, 0.30877, 0.29594, 0.28854", \
            "0.50972, 0.50052, 0.48428, 0.45827, 0.42444, 0.38614, 0.35879", \
            "0.83883, 0.82722, 0.80597, 0.76892, 0.71335, 0.63585, 0.57056", \
            "1.5062, 1.4926, 1.4672, 1.4211, 1.3472, 1.2288, 1.1094" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0057691, 0.0062087, 0.0067832, 0.007371, 0.0078235, 0.008137, 0.0082778", \
            "0.0077505, 0.0075124, 0.0073191, 0.0072522, 0.0072626, 0.007317, 0.0073528", \
            "0.027353, 0.024957, 0.021669, 0.017896, 0.014497, 0.011672, 0.010107", \
            "0.089822, 0.083621, 0.073962, 0.061164, 0.047658, 0.034671, 0.026642", \
            "0.24079, 0.2304, 0.21251, 0.18508, 0.15095, 0.11367, 0.087657", \
            "0.5642, 0.55021, 0.52477, 0.48161, 0.41988, 0.33804, 0.27261", \
            "1.2276, 1.2106, 1.1787, 1.1218, 1.0321, 0.89588, 0.76695" \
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
            "0.15681, 0.15672, 0.15721, 0.15867, 0.16023, 0.16159, 0.16233", \
            "0.17498, 0.17261, 0.16961, 0.16674, 0.16549, 0.16479, 0.16452", \
            "0.21784, 0.21308, 0.20593, 0.19668, 0.18722, 0.17977, 0.17553", \
            "0.30937, 0.30222, 0.29071, 0.27378, 0.2527, 0.22926, 0.21434", \
            "0.498, 0.48845, 0.4722, 0.44672, 0.41197, 0.36603, 0.32954", \
            "0.88, 0.86876, 0.84797, 0.81305, 0.76225, 0.68963, 0.62188", \
            "1.6486, 1.6354, 1.6112, 1.568, 1.4995, 1.3945, 1.2896" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.024838, -0.023701, -0.021907, -0.01978, -0.018041, -0.016744, -0.016125", \
            "-0.014324, -0.015165, -0.015669, -0.015649, -0.015306, -0.014886, -0.014651", \
            "0.017736, 0.01264, 0.0070629, 0.0017051, -0.0028139, -0.0064755, -0.0085814", \
            "0.10066, 0.089005, 0.072504, 0.054525, 0.03865, 0.023719, 0.014198", \
            "0.28385, 0.26673, 0.23816, 0.1969, 0.15386, 0.11417, 0.086585", \
            "0.66256, 0.64121, 0.60325, 0.54006, 0.45322, 0.35442, 0.28786", \
            "1.4295, 1.4047, 1.359, 1.2784, 1.1529, 0.96772, 0.81062" \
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
            "0.15455, 0.1548, 0.15577, 0.15759, 0.15951, 0.16115, 0.16202", \
            "0.17024, 0.16826, 0.16586, 0.16403, 0.1634, 0.1633, 0.16344", \
            "0.20776, 0.20359, 0.19737, 0.18934, 0.18153, 0.17564, 0.17215", \
            "0.28813, 0.28174, 0.27153, 0.25646, 0.23783, 0.21798, 0.20492", \
            "0.45407, 0.44527, 0.43057, 0.40795, 0.37687, 0.33673, 0.30405", \
            "0.79134, 0.78016, 0.76071, 0.72894, 0.68375, 0.61937, 0.5588", \
            "1.4709, 1.4578, 1.4341, 1.3926, 1.3298, 1.2364, 1.1433" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.020592, -0.019396, -0.017585, -0.015496, -0.013785, -0.012565, -0.011979", \
            "-0.011605, -0.011952, -0.01195, -0.011504, -0.010915, -0.010397, -0.010122", \
            "0.014575, 0.010597, 0.0064928, 0.0027386, -0.00046753, -0.0031561, -0.0047583", \
            "0.085361, 0.075316, 0.061222, 0.046272, 0.033643, 0.02184, 0.014194", \
            "0.24538, 0.23015, 0.20465, 0.16802, 0.13037, 0.097023, 0.074348", \
            "0.57915, 0.55968, 0.52515, 0.46785, 0.38938, 0.30079, 0.24323", \
            "1.2571, 1.2343, 1.1922, 1.1182, 1.0033, 0.8345, 0.69165" \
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
            "0.19795, 0.19826, 0.19906, 0.20052, 0.20212, 0.20355, 0.20433", \
            "0.2119, 0.21041, 0.20851, 0.20692, 0.20619, 0.20591, 0.20592", \
            "0.24814, 0.24469, 0.23927, 0.23201, 0.22463, 0.21867, 0.21503", \
            "0.32865, 0.32308, 0.31374, 0.29961, 0.28177, 0.26212, 0.24881", \
            "0.49733, 0.48935, 0.47569, 0.45401, 0.4236, 0.38367, 0.35071", \
            "0.84264, 0.83233, 0.8138, 0.78302, 0.73832, 0.67369, 0.61255", \
            "1.5406, 1.5283, 1.5056, 1.4651, 1.4027, 1.3087, 1.2142" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.021692, -0.020525, -0.018739, -0.01668, -0.014928, -0.01368, -0.013086", \
            "-0.012364, -0.012777, -0.012875, -0.012538, -0.011992, -0.011491, -0.011223", \
            "0.01382, 0.010428, 0.0064682, 0.0024432, -0.0010265, -0.0039394, -0.0056464", \
            "0.083868, 0.074851, 0.062029, 0.04776, 0.034643, 0.022234, 0.014202", \
            "0.24591, 0.23146, 0.20707, 0.17186, 0.13498, 0.10069, 0.077027", \
            "0.58694, 0.56825, 0.53467, 0.4782, 0.40047, 0.31209, 0.25315", \
            "1.2823, 1.2602, 1.2191, 1.1457, 1.0307, 0.86099, 0.717" \
          );
        }
      }
    }
  }
  cell (edtrak__tie_1) {
    area : 6.3936;
    cell_leakage_power : -4.9006e-07;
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
