# Lock time after a repeated band search

Each band search step takes 32 + 256 reference cycles (2.304 µs). With four steps the model gives 13.26 µs from cold start (2 µs of bias, 9.22 µs of search and 2.05 µs of lock detection), because the designed loop pulls in a band offset of 53 MHz while its error stays within one count. A repeated search only follows a failed first one, as with a late vcc, but it then takes eight steps and brings the total to 22.48 µs, above the 20 µs of the specification. The lock time is therefore stated for the steps that the search made, and meeting the limit after a repeat would need shorter steps.
