library (vestat_report_case) {
  time_unit : "1ps";
}
