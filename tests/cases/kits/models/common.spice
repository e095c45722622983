* test input
