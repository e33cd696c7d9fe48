* The cells of bench prescaler
* prescaler
