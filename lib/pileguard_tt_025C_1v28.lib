/* pileguard_tt_025C_1v28: written by pileguard lib from its own ngspice runs (configs/default.toml, configuration sha256 0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1).
   Do not edit; run make lib. */
library ("pileguard_tt_025C_1v28") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.28;
  operating_conditions ("tt_025C_1v28") {
    process : 1;
    temperature : 25;
    voltage : 1.28;
  }
  default_operating_conditions : "tt_025C_1v28";
  voltage_map ("VPWR", 1.28);
  voltage_map ("VPB", 1.28);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  default_cell_leakage_power : 0;
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_leakage_power : 5.54667e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A";
      value : 8.83371e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 2.25964e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185623;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    cell_leakage_power : 5.30645e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B";
      value : 1.16918e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 8.8366e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 6.84641e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 4.37361e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185756;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00180491;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand4_1") {
    area : 6.256;
    cell_leakage_power : 3.04111e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&!D";
      value : 5.39013e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C&D";
      value : 7.01883e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&!D";
      value : 7.16205e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C&D";
      value : 1.19438e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&!D";
      value : 7.46181e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C&D";
      value : 1.22924e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&!D";
      value : 1.27243e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C&D";
      value : 8.85314e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&!D";
      value : 7.48512e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C&D";
      value : 1.20903e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&!D";
      value : 1.25011e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C&D";
      value : 6.8745e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&!D";
      value : 1.25788e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C&D";
      value : 6.68288e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&!D";
      value : 6.62448e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C&D";
      value : 8.75788e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00185693;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00180426;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00179829;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.00179532;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B&C&D)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048;
    cell_leakage_power : 4.46959e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.000263939;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.26708e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 4.57301e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&C";
      value : 1.97509e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 4.64073e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&C";
      value : 1.98641e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!C";
      value : 2.53797e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&C";
      value : 1.9591e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00181089;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0018159;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.00185552;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B|C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__a21oi_1") {
    area : 5.0048;
    cell_leakage_power : 6.59145e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 9.90674e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 2.26863e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000175709;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 2.26885e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000155844;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 2.26885e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 8.28004e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 2.03515e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00181388;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00176115;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.00185621;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1&A2)|B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__o211ai_1") {
    area : 7.5072;
    cell_leakage_power : 5.44707e-05;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      physical_connection : "device_layer";
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      physical_connection : "device_layer";
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&!C1";
      value : 9.08273e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&C1";
      value : 2.01095e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!C1";
      value : 2.10809e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&C1";
      value : 0.000129834;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!C1";
      value : 1.23346e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&C1";
      value : 6.90625e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!C1";
      value : 8.90954e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&C1";
      value : 6.70486e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!C1";
      value : 1.23235e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&C1";
      value : 6.9057e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!C1";
      value : 8.90932e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&C1";
      value : 4.88221e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!C1";
      value : 1.23268e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&C1";
      value : 6.90881e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!C1";
      value : 8.90876e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&C1";
      value : 6.40843e-05;
      related_pg_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.00175493;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00179647;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.0018043;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C1") {
      direction : "input";
      capacitance : 0.00185689;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1|A2)&B1&C1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
