* stand-in for the extracted array of a sweep run
