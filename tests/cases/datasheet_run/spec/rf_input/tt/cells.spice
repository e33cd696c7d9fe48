* The cells of bench rf_input
* bias
* mixer
