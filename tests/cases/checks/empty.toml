# Empty declaration
