library (broken) {
  time_unit : "1ns";
  comment : "this string is never closed;
  cell (a) {
  }
}
