library (broken) {
  time_unit : "1ns";
  /* this comment
  is never closed
  cell (a) {
  }
}
