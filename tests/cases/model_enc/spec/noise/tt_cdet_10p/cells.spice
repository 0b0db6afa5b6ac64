* The cells of bench noise
* preamp, extracted by the project
* preamp
