/* Liberty header that the reader accepts */
library (good) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "10ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 60;
  input_threshold_pct_rise : 40;
  output_threshold_pct_fall : 55;
  output_threshold_pct_rise : 45;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
}
