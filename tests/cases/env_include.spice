* A deck that includes a file through an environment variable, as a kit path through $PDK_ROOT would be
V1 a 0 dc 1
.include $LAHTR_TEST_PART/part.spice
.end
